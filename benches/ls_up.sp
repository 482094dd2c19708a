ls_up and ls_up_late break-before-make timing, driven by the kit's buffer cell
.csparam vdda_level={vdd}
.csparam vddd_level={vddd}

* SUPPLIES
* Every shifter starts from 0 V supplies. The absent shifters never get VDDD.
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
VDDD_ABSENT vddd_absent 0 0
VCM vcm_source 0 1.5
RCM vcm_source vcm 100
CCM vcm 0 1n

* CLOCK AND LOGIC
* The sequencer's outputs change on both clock edges: A closes at 400 ns and opens at
* 800 ns, A_B the other way. Each output leaves a buffer of the kit's library on VDDD,
* the cell that the flow places at every switch output.
VA a_source 0 pulse(0 {vddd} 400n 2n 2n 398n 1)
VA_B a_b_source 0 pulse({vddd} 0 400n 2n 2n 398n 1)
XBUF_A in a_source vddd 0 sg13g2_buf_2
XBUF_A_B in_b a_b_source vddd 0 sg13g2_buf_2

* SHIFTERS
* Each VDDA pin has its own ammeter for the idle current.
VSUP_EARLY_SMALL vdda vdda_early_small 0
VSUP_EARLY_LARGE vdda vdda_early_large 0
VSUP_LATE_SMALL vdda vdda_late_small 0
VSUP_LATE_LARGE vdda vdda_late_large 0
XEARLY_SMALL in on_early_small on_b_early_small vddd vdda_early_small 0 ls_up
XEARLY_LARGE in on_early_large on_b_early_large vddd vdda_early_large 0 ls_up
XLATE_SMALL in on_late_small on_b_late_small vddd vdda_late_small 0 ls_up_late
XLATE_LARGE in on_late_large on_b_late_large vddd vdda_late_large 0 ls_up_late
XEARLY_SMALL_B in_b on_early_small_b on_b_early_small_b vddd vdda 0 ls_up
XEARLY_LARGE_B in_b on_early_large_b on_b_early_large_b vddd vdda 0 ls_up
XLATE_SMALL_B in_b on_late_small_b on_b_late_small_b vddd vdda 0 ls_up_late
XLATE_LARGE_B in_b on_late_large_b on_b_late_large_b vddd vdda 0 ls_up_late
XABSENT 0 on_absent on_b_absent vddd_absent vdda 0 ls_up
XABSENT_LATE 0 on_absent_late on_b_absent_late vddd_absent vdda 0 ls_up_late

* SWITCH LOADS
* One transmission gate per shifter at VCM: 10 fF per output (Sres, the hold) or
* 150 fF per output (the widest top gate).
.subckt small_gate ON ON_B VDDA VSS VCM
XN VCM ON VCM VSS sg13_hv_nmos w=7u l=0.45u
XP VCM ON_B VCM VDDA sg13_hv_pmos w=11.3u l=0.4u
.ends
.subckt large_gate ON ON_B VDDA VSS VCM
XN VCM ON VCM VSS sg13_hv_nmos w=124u l=0.45u ng=10
XP VCM ON_B VCM VDDA sg13_hv_pmos w=170u l=0.4u ng=10
.ends
XL_EARLY_SMALL on_early_small on_b_early_small vdda 0 vcm small_gate
XL_EARLY_LARGE on_early_large on_b_early_large vdda 0 vcm large_gate
XL_LATE_SMALL on_late_small on_b_late_small vdda 0 vcm small_gate
XL_LATE_LARGE on_late_large on_b_late_large vdda 0 vcm large_gate
XL_EARLY_SMALL_B on_early_small_b on_b_early_small_b vdda 0 vcm small_gate
XL_EARLY_LARGE_B on_early_large_b on_b_early_large_b vdda 0 vcm large_gate
XL_LATE_SMALL_B on_late_small_b on_b_late_small_b vdda 0 vcm small_gate
XL_LATE_LARGE_B on_late_large_b on_b_late_large_b vdda 0 vcm large_gate
XL_ABSENT on_absent on_b_absent vdda 0 vcm small_gate
XL_ABSENT_LATE on_absent_late on_b_absent_late vdda 0 vcm small_gate

.control
set num_threads=1
tran 20p 1000n 0 100p

let low = 0.1*vdda_level
let high = 0.9*vdda_level
let middle = 0.5*vdda_level
let input_middle = 0.5*vddd_level
meas tran t_rise when v(in)=$&input_middle rise=1 from=300n
meas tran t_fall when v(in)=$&input_middle fall=1 from=300n

* EDGE TIMES
* On each clock edge one set of shifters opens and the other closes. Every time is
* taken from the input's 50% crossing on that edge.
let delay_ns = -1
let margin_open_close_ns = 1000
let margin_early_late_ns = 1000

* RISING EDGE
let early_open_end = -1
let late_open_start = 1000
let open_end = -1
let close_start = 1000
foreach shifter early_small_b early_large_b late_small_b late_large_b
  meas tran on_fall when v(on_$shifter)=$&high fall=1 from=400n
  meas tran on_b_rise when v(on_b_$shifter)=$&low rise=1 from=400n
  meas tran on_low when v(on_$shifter)=$&low fall=1 from=400n
  meas tran on_b_high when v(on_b_$shifter)=$&high rise=1 from=400n
  meas tran on_mid when v(on_$shifter)=$&middle fall=1 from=400n
  meas tran on_b_mid when v(on_b_$shifter)=$&middle rise=1 from=400n
  let start_ns = 1e9*(min(on_fall, on_b_rise) - t_rise)
  let end_ns = 1e9*(max(on_low, on_b_high) - t_rise)
  let mid_ns = 1e9*(max(on_mid, on_b_mid) - t_rise)
  echo "rising $shifter opens: start $&start_ns end $&end_ns ns"
  let open_end = max(open_end, end_ns)
  let delay_ns = max(delay_ns, mid_ns)
end
foreach shifter early_small_b early_large_b
  meas tran on_low when v(on_$shifter)=$&low fall=1 from=400n
  meas tran on_b_high when v(on_b_$shifter)=$&high rise=1 from=400n
  let early_open_end = max(early_open_end, 1e9*(max(on_low, on_b_high) - t_rise))
end
foreach shifter late_small_b late_large_b
  meas tran on_fall when v(on_$shifter)=$&high fall=1 from=400n
  meas tran on_b_rise when v(on_b_$shifter)=$&low rise=1 from=400n
  let late_open_start = min(late_open_start, 1e9*(min(on_fall, on_b_rise) - t_rise))
end
foreach shifter early_small early_large late_small late_large
  meas tran on_rise when v(on_$shifter)=$&low rise=1 from=400n
  meas tran on_b_fall when v(on_b_$shifter)=$&high fall=1 from=400n
  meas tran on_mid when v(on_$shifter)=$&middle rise=1 from=400n
  meas tran on_b_mid when v(on_b_$shifter)=$&middle fall=1 from=400n
  let start_ns = 1e9*(min(on_rise, on_b_fall) - t_rise)
  let mid_ns = 1e9*(max(on_mid, on_b_mid) - t_rise)
  echo "rising $shifter closes: start $&start_ns middle $&mid_ns ns"
  let close_start = min(close_start, start_ns)
  let delay_ns = max(delay_ns, mid_ns)
end
let margin_open_close_ns = min(margin_open_close_ns, close_start - open_end)
let margin_early_late_ns = min(margin_early_late_ns, late_open_start - early_open_end)

* FALLING EDGE
let early_open_end = -1
let late_open_start = 1000
let open_end = -1
let close_start = 1000
foreach shifter early_small early_large late_small late_large
  meas tran on_fall when v(on_$shifter)=$&high fall=1 from=800n
  meas tran on_b_rise when v(on_b_$shifter)=$&low rise=1 from=800n
  meas tran on_low when v(on_$shifter)=$&low fall=1 from=800n
  meas tran on_b_high when v(on_b_$shifter)=$&high rise=1 from=800n
  meas tran on_mid when v(on_$shifter)=$&middle fall=1 from=800n
  meas tran on_b_mid when v(on_b_$shifter)=$&middle rise=1 from=800n
  let start_ns = 1e9*(min(on_fall, on_b_rise) - t_fall)
  let end_ns = 1e9*(max(on_low, on_b_high) - t_fall)
  let mid_ns = 1e9*(max(on_mid, on_b_mid) - t_fall)
  echo "falling $shifter opens: start $&start_ns end $&end_ns ns"
  let open_end = max(open_end, end_ns)
  let delay_ns = max(delay_ns, mid_ns)
end
foreach shifter early_small early_large
  meas tran on_low when v(on_$shifter)=$&low fall=1 from=800n
  meas tran on_b_high when v(on_b_$shifter)=$&high rise=1 from=800n
  let early_open_end = max(early_open_end, 1e9*(max(on_low, on_b_high) - t_fall))
end
foreach shifter late_small late_large
  meas tran on_fall when v(on_$shifter)=$&high fall=1 from=800n
  meas tran on_b_rise when v(on_b_$shifter)=$&low rise=1 from=800n
  let late_open_start = min(late_open_start, 1e9*(min(on_fall, on_b_rise) - t_fall))
end
foreach shifter early_small_b early_large_b late_small_b late_large_b
  meas tran on_rise when v(on_$shifter)=$&low rise=1 from=800n
  meas tran on_b_fall when v(on_b_$shifter)=$&high fall=1 from=800n
  meas tran on_mid when v(on_$shifter)=$&middle rise=1 from=800n
  meas tran on_b_mid when v(on_b_$shifter)=$&middle fall=1 from=800n
  let start_ns = 1e9*(min(on_rise, on_b_fall) - t_fall)
  let mid_ns = 1e9*(max(on_mid, on_b_mid) - t_fall)
  echo "falling $shifter closes: start $&start_ns middle $&mid_ns ns"
  let close_start = min(close_start, start_ns)
  let delay_ns = max(delay_ns, mid_ns)
end
let margin_open_close_ns = min(margin_open_close_ns, close_start - open_end)
let margin_early_late_ns = min(margin_early_late_ns, late_open_start - early_open_end)

* HOLD BEFORE TOP GATES
* The hold (early, small load) must be open before the widest top gate (late, large
* load) starts to move.
meas tran hold_low when v(on_early_small)=$&low fall=1 from=800n
meas tran hold_b_high when v(on_b_early_small)=$&high rise=1 from=800n
meas tran top_fall when v(on_late_large)=$&high fall=1 from=800n
meas tran top_b_rise when v(on_b_late_large)=$&low rise=1 from=800n
let margin_hold_top_ns = 1e9*(min(top_fall, top_b_rise) - max(hold_low, hold_b_high))

* IDLE CURRENT
* Closed from 760 ns, open from 960 ns, each long after the delay node has settled.
let idle_worst = 0
foreach shifter early_small early_large late_small late_large
  meas tran idle_closed avg i(vsup_$shifter) from=760n to=795n
  meas tran idle_open avg i(vsup_$shifter) from=960n to=995n
  let idle_worst = max(idle_worst, max(abs(idle_closed), abs(idle_open)))
end
let idda_static_na = 1e9*idle_worst

* VDDD ABSENT
meas tran off_early_v max v(on_absent) from=300n to=1000n
meas tran off_late_v max v(on_absent_late) from=300n to=1000n
let off_on_v = max(off_early_v, off_late_v)

print margin_open_close_ns margin_early_late_ns margin_hold_top_ns delay_ns off_on_v idda_static_na
.endc
.end
