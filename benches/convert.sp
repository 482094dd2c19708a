albite-ratio one conversion from 0 V supplies, a vector of the table or any input

.include $ROOT/cells/albite_core.spice
.include $ROOT/benches/albite_logic.inc
.include $ROOT/benches/albite_bench.inc
.model albite_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/albite_ctrl.vvp"]

* VECTORS
* sign and magnitude of x, y, VIN - VCM in volts
* Vector 0 converts the xneg, xmag, ymag and vdiff given after this block (signoff sim
* --at), and 1 to 8 are the specification's table. An input left out at vector 0 keeps
* an out-of-range default, so the input check refuses the run.
.param xneg = {(vector == 3 || vector == 7) ? 1 : (vector >= 1 && vector <= 8) ? 0 : -1}
.param xmag = {vector == 1 ? 1 : vector == 2 ? 15 : vector == 3 ? 15 : vector == 4 ? 1
+             : vector == 5 ? 7 : vector == 6 ? 9 : vector == 7 ? 3 : vector == 8 ? 2 : -1}
.param ymag = {vector == 1 ? 1 : vector == 2 ? 1 : vector == 3 ? 1 : vector == 4 ? 15
+             : vector == 5 ? 3 : vector == 6 ? 12 : vector == 7 ? 5 : vector == 8 ? 1 : -1}
.param vdiff = {vector == 1 ? 0.494140625 : vector == 2 ? 0.065755208 : vector == 3 ? 0.065494792
+             : vector == 4 ? -1.376953125 : vector == 5 ? -0.417689732 : vector == 6 ? 0.0078125
+             : vector == 7 ? 0.016276042 : vector == 8 ? 1.2 : -99}
* y = 0 is refused by the sequencer, and the ideal is then unused
.param ideal_raw = {128 * (1 - 2 * xneg) * xmag * vdiff / max(ymag, 1)}
.param ideal = {max(-127, min(127, ideal_raw))}

.csparam ideal = {ideal}
.csparam vector_number = {vector}
.csparam sign_bit = {xneg}
.csparam x_magnitude = {xmag}
.csparam y_magnitude = {ymag}
.csparam input_diff = {vdiff}
.csparam vdda_level = {vdd}
.csparam vddd_level = {vddd / 2}

.option klu

.control
* INPUT CHECK
* An input outside the converter's range ends the run before the transient, with exit code 1.
let vin_level = 1.5 + input_diff
if (sign_bit ne 0) & (sign_bit ne 1)
  echo "convert: the sign of x is $&sign_bit, not 0 or 1"
  quit 1
end
if (x_magnitude lt 0) | (x_magnitude gt 15) | (x_magnitude ne floor(x_magnitude))
  echo "convert: x is $&x_magnitude, not an integer from 0 to 15"
  quit 1
end
if (y_magnitude lt 0) | (y_magnitude gt 15) | (y_magnitude ne floor(y_magnitude))
  echo "convert: y is $&y_magnitude, not an integer from 0 to 15"
  quit 1
end
if (vin_level lt -1e-9) | (vin_level gt vdda_level + 1e-9)
  echo "convert: VIN is $&vin_level V, outside 0 V to VDDA ($&vdda_level V)"
  quit 1
end

* CONVERSION
* XSPICE lowers trtol to 1 for its event devices; 7 is ngspice's own default for analog
set xtrtol=7
save v(z_sign) v(z6) v(z5) v(z4) v(z3) v(z2) v(z1) v(z0) v(done) v(err) i(vdda) v(xcore.o1)
save v(aout) v(vcm) v(vref) v(xcore.xa3.p1) v(xcore.xa3.p2)
* AOUT is read on the vectors of full scale and +-1 LSB in both signs, 1 us after the
* hold closes at 12 us; the others end after DONE, to save time.
let analog_output = 0
if (vector_number eq 0) | (vector_number eq 2) | (vector_number eq 3) | (vector_number eq 6) | (vector_number eq 7)
  let analog_output = 1
end
* largest step 10 ns; the error control takes finer steps at every edge
if analog_output eq 1
  tran 2n 13.03u 0 10n
  set wr_singlescale
  wrdata aout.txt v(aout) v(xcore.o1) v(xcore.xa3.p1) v(xcore.xa3.p2)
else
  tran 2n 11.3u 0 10n
end
wrdata o1.txt v(xcore.o1)
meas tran t_done when v(done) = vddd_level rise = 1
meas tran idda avg i(vdda) from = 1u to = 11u
meas tran err_peak max v(err) from = 0.9u to = 11.2u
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

* RESULT
* At y = 0 the right outcome is ERR with a zero code, so that refusal reads 0 LSB. ERR on
* any other input, or none at y = 0, reads 255 LSB, which fails the row.
let refused = 0
if err_peak gt vddd_level
  let refused = 1
end
if y_magnitude eq 0
  let err_lsb = 255
  if (refused eq 1) & (code eq 0)
    let err_lsb = 0
  end
else
  let err_lsb = abs(code - ideal)
  if refused eq 1
    let err_lsb = 255
  end
end
let err_lsb = err_lsb + 0 * t_done
let idda_ua = -idda * 1e6
print code
print err_lsb
print idda_ua
if refused eq 1
  echo "conversion: vector $&vector_number, sign $&sign_bit, x $&x_magnitude, y $&y_magnitude, VIN - VCM $&input_diff V, code $&code, ERR"
else
  echo "conversion: vector $&vector_number, sign $&sign_bit, x $&x_magnitude, y $&y_magnitude, VIN - VCM $&input_diff V, code $&code, ideal $&ideal, error $&err_lsb LSB"
end

* ANALOG OUTPUT
* Against VCM + code VREF/128 at the converter's own pins, for the code of this run.
if analog_output eq 1
  meas tran aout_level find v(aout) at = 13.02u
  meas tran vcm_level find v(vcm) at = 13.02u
  meas tran vref_level find v(vref) at = 13.02u
  let aout_from_vcm = aout_level - vcm_level
  let aout_err_lsb = abs(aout_from_vcm - code * vref_level / 128) * 128 / vref_level
  print aout_err_lsb
  echo "analog output: code $&code, AOUT - VCM $&aout_from_vcm V, VREF $&vref_level V, error $&aout_err_lsb LSB"
end
.endc
.end
