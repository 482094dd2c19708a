albite-ratio one conversion from 0 V supplies, vector {vector}

.include $ROOT/cells/albite_core.spice
.include $ROOT/benches/albite_logic.inc
.include $ROOT/benches/albite_bench.inc
.model albite_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/albite_ctrl.vvp"]

* VECTORS
* sign and magnitude of x, y, VIN - VCM in volts
.param xneg = {(vector == 3 || vector == 7) ? 1 : 0}
.param xmag = {vector == 1 ? 1 : vector == 2 ? 15 : vector == 3 ? 15 : vector == 4 ? 1
+             : vector == 5 ? 7 : vector == 6 ? 9 : vector == 7 ? 3 : 2}
.param ymag = {vector == 4 ? 15 : vector == 5 ? 3 : vector == 6 ? 12 : vector == 7 ? 5 : 1}
.param vdiff = {vector == 1 ? 0.494140625 : vector == 2 ? 0.065755208 : vector == 3 ? 0.065494792
+             : vector == 4 ? -1.376953125 : vector == 5 ? -0.417689732 : vector == 6 ? 0.0078125
+             : vector == 7 ? 0.016276042 : 1.2}
.param ideal_raw = {128 * (1 - 2 * xneg) * xmag * vdiff / ymag}
.param ideal = {max(-127, min(127, ideal_raw))}

.csparam ideal = {ideal}
.csparam vector_number = {vector}
.csparam vddd_level = {vddd / 2}

.option klu

.control
* XSPICE lowers trtol to 1 for its event devices; 7 is ngspice's own default for analog
set xtrtol=7
save v(z_sign) v(z6) v(z5) v(z4) v(z3) v(z2) v(z1) v(z0) v(done) v(err) i(vdda) v(xcore.o1)
* largest step 10 ns; the error control takes finer steps at every edge
tran 2n 11.3u 0 10n
wrdata o1.txt v(xcore.o1)
meas tran t_done when v(done) = vddd_level rise = 1
meas tran idda avg i(vdda) from = 1u to = 11u
let code = 0
let weight = 64
foreach bit z6 z5 z4 z3 z2 z1 z0
  meas tran level_$bit find v($bit) at = 11.2u
  if level_$bit gt vddd_level
    let code = code + weight
  end
  let weight = weight / 2
end
meas tran level_sign find v(z_sign) at = 11.2u
if level_sign gt vddd_level
  let code = -code
end
let err_lsb = abs(code - ideal) + 0 * t_done
let idda_ua = -idda * 1e6
print code
print err_lsb
print idda_ua
echo "conversion: vector $&vector_number, code $&code, ideal $&ideal, error $&err_lsb LSB"
.endc
.end
