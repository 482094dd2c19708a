albite-ratio A1 settling in a conversion at x = -15, y = 1

.include $ROOT/cells/albite_core.spice
.include $ROOT/benches/albite_logic.inc
.include $ROOT/benches/albite_bench.inc
.model albite_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/albite_ctrl.vvp"]

* The negative sign takes the POLARITY reset into the negative zero state, and x = 15,
* y = 1 gives the smallest feedback factor in the SAMPLE transfer.
.param xneg = 1
.param xmag = 15
.param ymag = 1
.param vdiff = 0.065494792

.option klu

.control
* XSPICE lowers trtol to 1 for its event devices; 7 is ngspice's own default for analog
set xtrtol=7
save v(xcore.o1)
tran 1n 4.6u
wrdata o1.txt v(xcore.o1)
.endc
.end
