ls_up and ls_up_late break-before-make timing
.csparam vdda_level={vdd}
.csparam vddd_level={vddd}

* SUPPLIES
* Every shifter starts from 0 V supplies. The absent shifter never gets VDDD.
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
VDDD_ABSENT vddd_absent 0 0
VCM vcm_source 0 1.5
RCM vcm_source vcm 100
CCM vcm 0 1n

* INPUT
* One logic output drives every shifter. Closing edge at 400 ns, opening at 800 ns.
VIN in_source 0 pulse(0 {vddd} 400n 2n 2n 398n 1)
RIN in_source in 500

* SHIFTERS
* Each VDDA and VDDD pin has its own ammeter for the idle current.
VSUP_EARLY_SMALL vdda vdda_early_small 0
VSUP_EARLY_LARGE vdda vdda_early_large 0
VSUP_LATE_SMALL vdda vdda_late_small 0
VSUP_LATE_LARGE vdda vdda_late_large 0
VLOG_EARLY_SMALL vddd vddd_early_small 0
VLOG_EARLY_LARGE vddd vddd_early_large 0
VLOG_LATE_SMALL vddd vddd_late_small 0
VLOG_LATE_LARGE vddd vddd_late_large 0
XEARLY_SMALL in on_early_small on_b_early_small vddd_early_small vdda_early_small 0 ls_up
XEARLY_LARGE in on_early_large on_b_early_large vddd_early_large vdda_early_large 0 ls_up
XLATE_SMALL in on_late_small on_b_late_small vddd_late_small vdda_late_small 0 ls_up_late
XLATE_LARGE in on_late_large on_b_late_large vddd_late_large vdda_late_large 0 ls_up_late
XABSENT 0 on_absent on_b_absent vddd_absent vdda 0 ls_up

* SWITCH LOADS
* One transmission gate per shifter at VCM: 10 fF per output (Sres) or
* 150 fF per output (the widest top gate).
XTN_EARLY_SMALL vcm on_early_small vcm 0 sg13_hv_nmos w=7u l=0.45u
XTP_EARLY_SMALL vcm on_b_early_small vcm vdda sg13_hv_pmos w=11.3u l=0.4u
XTN_LATE_SMALL vcm on_late_small vcm 0 sg13_hv_nmos w=7u l=0.45u
XTP_LATE_SMALL vcm on_b_late_small vcm vdda sg13_hv_pmos w=11.3u l=0.4u
XTN_ABSENT vcm on_absent vcm 0 sg13_hv_nmos w=7u l=0.45u
XTP_ABSENT vcm on_b_absent vcm vdda sg13_hv_pmos w=11.3u l=0.4u
XTN_EARLY_LARGE vcm on_early_large vcm 0 sg13_hv_nmos w=124u l=0.45u ng=10
XTP_EARLY_LARGE vcm on_b_early_large vcm vdda sg13_hv_pmos w=170u l=0.4u ng=10
XTN_LATE_LARGE vcm on_late_large vcm 0 sg13_hv_nmos w=124u l=0.45u ng=10
XTP_LATE_LARGE vcm on_b_late_large vcm vdda sg13_hv_pmos w=170u l=0.4u ng=10

.control
set num_threads=1
tran 20p 1000n 0 100p

let low = 0.1*vdda_level
let high = 0.9*vdda_level
let middle = 0.5*vdda_level
let input_middle = 0.5*vddd_level
meas tran t_close when v(in)=$&input_middle rise=1 from=300n
meas tran t_open when v(in)=$&input_middle fall=1 from=300n

* EDGE TIMES
* Every time is taken from the input's 50% crossing of its own edge, so a
* shifter closing on one edge is compared with one opening on the same edge.
let close_first = 1000
let open_last = -1
let early_open_last = -1
let late_move_first = 1000
let delay_ns = -1
let idle_worst = 0
let logic_idle_worst = 0
let index = 0
foreach shifter early_small early_large late_small late_large
  meas tran on_rise when v(on_$shifter)=$&low rise=1 from=400n
  meas tran on_b_fall when v(on_b_$shifter)=$&high fall=1 from=400n
  meas tran on_rise_middle when v(on_$shifter)=$&middle rise=1 from=400n
  meas tran on_b_fall_middle when v(on_b_$shifter)=$&middle fall=1 from=400n
  meas tran on_fall when v(on_$shifter)=$&high fall=1 from=800n
  meas tran on_b_rise when v(on_b_$shifter)=$&low rise=1 from=800n
  meas tran on_low when v(on_$shifter)=$&low fall=1 from=800n
  meas tran on_b_high when v(on_b_$shifter)=$&high rise=1 from=800n
  meas tran on_fall_middle when v(on_$shifter)=$&middle fall=1 from=800n
  meas tran on_b_rise_middle when v(on_b_$shifter)=$&middle rise=1 from=800n
  let close_start = 1e9*(on_rise - t_close)
  if on_b_fall lt on_rise
    let close_start = 1e9*(on_b_fall - t_close)
  end
  let open_start = 1e9*(on_fall - t_open)
  if on_b_rise lt on_fall
    let open_start = 1e9*(on_b_rise - t_open)
  end
  let open_end = 1e9*(on_low - t_open)
  if on_b_high gt on_low
    let open_end = 1e9*(on_b_high - t_open)
  end
  let delay_close = 1e9*(on_rise_middle - t_close)
  if on_b_fall_middle gt on_rise_middle
    let delay_close = 1e9*(on_b_fall_middle - t_close)
  end
  let delay_open = 1e9*(on_fall_middle - t_open)
  if on_b_rise_middle gt on_fall_middle
    let delay_open = 1e9*(on_b_rise_middle - t_open)
  end
  echo "$shifter: close_start $&close_start open_start $&open_start open_end $&open_end delay_close $&delay_close delay_open $&delay_open ns"
  if close_start lt close_first
    let close_first = close_start
  end
  if open_end gt open_last
    let open_last = open_end
  end
  if delay_close gt delay_ns
    let delay_ns = delay_close
  end
  if delay_open gt delay_ns
    let delay_ns = delay_open
  end
  if index lt 2
    if open_end gt early_open_last
      let early_open_last = open_end
    end
  else
    if open_start lt late_move_first
      let late_move_first = open_start
    end
    if close_start lt late_move_first
      let late_move_first = close_start
    end
  end
  let index = index + 1

* IDLE CURRENT
* Closed from 760 ns, open from 960 ns, each long after the delay node has settled.
  meas tran idle_closed avg i(vsup_$shifter) from=760n to=795n
  meas tran idle_open avg i(vsup_$shifter) from=960n to=995n
  meas tran logic_closed avg i(vlog_$shifter) from=760n to=795n
  meas tran logic_open avg i(vlog_$shifter) from=960n to=995n
  if abs(idle_closed) gt idle_worst
    let idle_worst = abs(idle_closed)
  end
  if abs(idle_open) gt idle_worst
    let idle_worst = abs(idle_open)
  end
  if abs(logic_closed) gt logic_idle_worst
    let logic_idle_worst = abs(logic_closed)
  end
  if abs(logic_open) gt logic_idle_worst
    let logic_idle_worst = abs(logic_open)
  end
end

let margin_open_close_ns = close_first - open_last
let margin_early_late_ns = late_move_first - early_open_last
let idda_static_na = 1e9*idle_worst
let iddd_static_na = 1e9*logic_idle_worst

* VDDD ABSENT
meas tran off_on_v max v(on_absent) from=300n to=1000n
meas tran off_on_b_v min v(on_b_absent) from=300n to=1000n
meas tran off_on_ramp_v max v(on_absent) from=0 to=300n

print margin_open_close_ns margin_early_late_ns delay_ns off_on_v idda_static_na iddd_static_na
.endc
.end
