ls_down decision into the logic supply
.csparam vdda_level={vdd}
.csparam vddd_level={vddd}

* SUPPLIES
VDDA vdda 0 pwl(0 0 100n {vdd})
VDDD vddd 0 pwl(0 0 100n {vddd})

* A2 OUTPUT
* Clamp level 0.71 V, a positive decision with the slow edge of A2's 25 uA
* stage, back to the clamp, then a negative decision.
VA2 a2_source 0 pwl(0 0 100n 0.71 300n 0.71 350n {vdd} 550n {vdd} 560n 0.71 700n 0.71 720n 0 900n 0 910n 0.71 1000n 0.71)
RA2 a2_source a2_out 1k
CA2 a2_out 0 50f

XDUT a2_out out vddd vdda 0 ls_down

* LOGIC INPUT
* The adc_bridge is about 10 fF; one thin-oxide inverter stands for the logic gate behind it.
XLOGIC_P out_b out vddd vddd sg13_lv_pmos w=0.5u l=0.13u
XLOGIC_N out_b out 0 0 sg13_lv_nmos w=0.3u l=0.13u
CBRIDGE out 0 8f

.control
set num_threads=1
tran 20p 1000n 0 200p

let middle = 0.5*vdda_level
let logic_middle = 0.5*vddd_level
meas tran t_in_rise when v(a2_out)=$&middle rise=1 from=300n
meas tran t_out_rise when v(out)=$&logic_middle rise=1 from=300n
meas tran t_in_fall when v(a2_out)=$&middle fall=1 from=500n
meas tran t_out_fall when v(out)=$&logic_middle fall=1 from=500n
let delay_rise_ns = 1e9*(t_out_rise - t_in_rise)
let delay_fall_ns = 1e9*(t_out_fall - t_in_fall)
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_ns
  let delay_ns = delay_fall_ns
end

* THIN GATE
* Gate to source of either device, and gate to drain, over the whole run.
let gate_source_n = vecmax(abs(v(out)))
let gate_source_p = vecmax(abs(v(vddd) - v(out)))
let gate_drain = vecmax(abs(v(out) - v(out_b)))
let thin_gate_max_v = gate_source_n
if gate_source_p gt thin_gate_max_v
  let thin_gate_max_v = gate_source_p
end
if gate_drain gt thin_gate_max_v
  let thin_gate_max_v = gate_drain
end
let thin_gate_ratio = thin_gate_max_v/vddd_level

* IDLE CURRENT
meas tran idda_clamp avg i(vdda) from=250n to=295n
meas tran idda_high avg i(vdda) from=500n to=545n
meas tran idda_low avg i(vdda) from=850n to=895n
meas tran iddd_clamp avg i(vddd) from=250n to=295n
meas tran iddd_high avg i(vddd) from=500n to=545n
meas tran iddd_low avg i(vddd) from=850n to=895n
let idle_ua = abs(idda_clamp)
if abs(idda_high) gt idle_ua
  let idle_ua = abs(idda_high)
end
if abs(idda_low) gt idle_ua
  let idle_ua = abs(idda_low)
end
if abs(iddd_clamp) gt idle_ua
  let idle_ua = abs(iddd_clamp)
end
if abs(iddd_high) gt idle_ua
  let idle_ua = abs(iddd_high)
end
if abs(iddd_low) gt idle_ua
  let idle_ua = abs(iddd_low)
end
let idle_ua = 1e6*idle_ua

print delay_rise_ns delay_fall_ns delay_ns thin_gate_max_v thin_gate_ratio idle_ua
.endc
.end
