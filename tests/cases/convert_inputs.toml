# Inputs of make convert. A good one gives the --at parameters, a bad one an error
# containing the words given. An absent key is an input not given.

# GOOD
[[good]]
at = {vector = 1}

[[good]]
vector = "2"
at = {vector = 2}

[[good]]
vector = "8"
at = {vector = 8}

[[good]]
x = "-7"
y = "3"
vin = "1.2"
at = {vector = 0, xneg = 1, xmag = 7, ymag = 3, vdiff = "-0.3"}

[[good]]
x = "-15"
y = "15"
vin = "0"
at = {vector = 0, xneg = 1, xmag = 15, ymag = 15, vdiff = "-1.5"}

[[good]]
x = "15"
y = "0"
vin = "3.3"
at = {vector = 0, xneg = 0, xmag = 15, ymag = 0, vdiff = "1.8"}

[[good]]
x = "-0"
y = "1"
vin = "1.5"
at = {vector = 0, xneg = 0, xmag = 0, ymag = 1, vdiff = "0.0"}

[[good]]
corner = "fast"
x = "1"
y = "1"
vin = "3.6"
at = {vector = 0, xneg = 0, xmag = 1, ymag = 1, vdiff = "2.1"}

[[good]]
corner = "slow_cold"
x = "+2"
y = "1"
vin = "2.999"
at = {vector = 0, xneg = 0, xmag = 2, ymag = 1, vdiff = "1.499"}

[[good]]
x = " 3 "
y = "5"
vin = "1.5e-3"
at = {vector = 0, xneg = 0, xmag = 3, ymag = 5, vdiff = "-1.4985"}

# EACH BOUND, JUST OUTSIDE
[[bad]]
vector = "0"
error = "VECTOR must be an integer from 1 to 8"

[[bad]]
vector = "9"
error = "VECTOR must be an integer from 1 to 8"

[[bad]]
x = "-16"
y = "1"
vin = "1"
error = "X must be an integer from -15 to 15"

[[bad]]
x = "16"
y = "1"
vin = "1"
error = "X must be an integer from -15 to 15"

[[bad]]
x = "1"
y = "-1"
vin = "1"
error = "Y must be an integer from 0 to 15"

[[bad]]
x = "1"
y = "16"
vin = "1"
error = "Y must be an integer from 0 to 15"

[[bad]]
x = "1"
y = "1"
vin = "-0.001"
error = "VIN must be from 0 V to 3.3 V at typical"

[[bad]]
x = "1"
y = "1"
vin = "3.301"
error = "VIN must be from 0 V to 3.3 V at typical"

[[bad]]
corner = "slow"
x = "1"
y = "1"
vin = "3.1"
error = "VIN must be from 0 V to 3.0 V at slow"

[[bad]]
corner = "fast"
x = "1"
y = "1"
vin = "3.61"
error = "VIN must be from 0 V to 3.6 V at fast"

# GARBLED OR INCOMPLETE
[[bad]]
vector = "two"
error = "VECTOR must be an integer"

[[bad]]
vector = "2.0"
error = "VECTOR must be an integer"

[[bad]]
x = "7.5"
y = "1"
vin = "1"
error = "X must be an integer"

[[bad]]
x = "0x7"
y = "1"
vin = "1"
error = "X must be an integer"

[[bad]]
x = "1"
y = "1_0"
vin = "1"
error = "Y must be an integer"

[[bad]]
x = "1"
y = "1"
vin = "1.2V"
error = "VIN must be a number of volts"

[[bad]]
x = "1"
y = "1"
vin = "nan"
error = "VIN must be a number of volts"

[[bad]]
x = "1"
y = "1"
vin = "1.2.3"
error = "VIN must be a number of volts"

[[bad]]
x = "1"
y = "1"
error = "X, Y and VIN go together; VIN missing"

[[bad]]
vin = "1"
error = "X, Y and VIN go together; X and Y missing"

[[bad]]
vector = "2"
x = "1"
y = "1"
vin = "1"
error = "give either VECTOR or X, Y and VIN, not both"

[[bad]]
vector = "2"
vin = "1"
error = "give either VECTOR or X, Y and VIN, not both"

[[bad]]
corner = "nominal"
vector = "1"
error = "there is no corner 'nominal'"
