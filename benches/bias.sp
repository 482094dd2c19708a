bias mirrors from the bench current
.csparam vdda_level={vdd}

* SUPPLY AND REFERENCE CURRENT
VDDA vdda 0 pwl(0 0 1u {vdd})
IBIAS 0 ibias 10u
RBIAS ibias 0 10meg

XDUT ibias ib_a1 ib_a2 ib_a3 vdda 0 bias

* AMPLIFIER PINS
* Each output is held at 0.5 V for the first half and 2.5 V for the second,
* in opposite order, so one run gives both points for both outputs.
VPIN_A1 pin_a1 0 pwl(0 0 1u 0.5 10u 0.5 10.1u 2.5)
VPIN_A2 pin_a2 0 pwl(0 0 1u 2.5 10u 2.5 10.1u 0.5)
VPIN_A3 pin_a3 0 pwl(0 0 1u 0.5 10u 0.5 10.1u 2.5)
VMEAS_A1 pin_a1 ib_a1 0
VMEAS_A2 pin_a2 ib_a2 0
VMEAS_A3 pin_a3 ib_a3 0

.control
set num_threads=1
tran 10n 20u

meas tran a1_low avg i(vmeas_a1) from=8u to=9.5u
meas tran a2_high avg i(vmeas_a2) from=8u to=9.5u
meas tran a1_high avg i(vmeas_a1) from=18u to=19.5u
meas tran a2_low avg i(vmeas_a2) from=18u to=19.5u
meas tran a3_low avg i(vmeas_a3) from=8u to=9.5u
meas tran a3_high avg i(vmeas_a3) from=18u to=19.5u
meas tran ibias_v avg v(ibias) from=8u to=9.5u
let ib_a1_ua = 1e6*a1_low
let ib_a2_ua = 1e6*a2_low
let ib_a1_2v5_ua = 1e6*a1_high
let ib_a2_2v5_ua = 1e6*a2_high
let ib_a3_ua = 1e6*a3_low
let ib_a3_2v5_ua = 1e6*a3_high
let rout_a1_mohm = 2/(a1_high - a1_low)/1e6
let rout_a2_mohm = 2/(a2_high - a2_low)/1e6
let rout_a3_mohm = 2/(a3_high - a3_low)/1e6

print ib_a1_ua ib_a2_ua ib_a3_ua ib_a1_2v5_ua ib_a2_2v5_ua ib_a3_2v5_ua
print rout_a1_mohm rout_a2_mohm rout_a3_mohm ibias_v
.endc
.end
