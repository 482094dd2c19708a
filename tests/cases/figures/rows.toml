[[spec]]
name = "gain"
figure = "a1_loop.gain_db"
min = 66
unit = "dB"

[[spec]]
name = "error"
figure = "convert.err_lsb"
max = 1.0
unit = "LSB"

[[spec]]
name = "mean"
figure = "zero.code_lsb"
min = -0.5
max = 0.5
samples = 16
statistic = "mean"
unit = "LSB"

[[spec]]
name = "dnl"
figure = "model_dnl.dnl_lsb"
max = 0.5
unit = "LSB"
