ls_co break-before-make and cross timing against ls_up and ls_up_late, driven by the kit's buffer cell
.csparam vdda_level={vdd}
.csparam vddd_level={vddd}

* SUPPLIES
* Every shifter starts from 0 V supplies. The absent shifters never get VDDD, or
* never get VDDA.
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
VDDD_ABSENT vddd_absent 0 0
VDDA_ABSENT vdda_absent 0 0
VCM vcm_source 0 1.5
RCM vcm_source vcm 100
CCM vcm 0 1n

* CLOCK AND LOGIC
* IN rises at 400 ns and falls at 800 ns, IN_B the other way, each from a buffer of
* the kit's library on VDDD. IN_B drives the ls_up and ls_up_late that open while
* ls_co closes A, so that every edge has early and late openings and closings.
VIN in_source 0 pulse(0 {vddd} 400n 2n 2n 398n 1)
VIN_B in_b_source 0 pulse({vddd} 0 400n 2n 2n 398n 1)
XBUF_IN in in_source vddd 0 sg13g2_buf_2
XBUF_IN_B in_b in_b_source vddd 0 sg13g2_buf_2
XBUF_HIGH in_high vddd vddd 0 sg13g2_buf_2

* CHANGEOVER SHIFTERS
VSUP_CO_SMALL vdda vdda_co_small 0
VSUP_CO_LARGE vdda vdda_co_large 0
XCO_SMALL in a_small a_b_small b_small b_b_small vddd vdda_co_small 0 ls_co
XCO_LARGE in a_large a_b_large b_large b_b_large vddd vdda_co_large 0 ls_co
XCO_ABSENT 0 a_absent a_b_absent b_absent b_b_absent vddd_absent vdda 0 ls_co
XCO_NO_VDDA in_high a_no_vdda a_b_no_vdda b_no_vdda b_b_no_vdda vddd vdda_absent 0 ls_co

* SINGLE SHIFTERS
* Same loads and edges as the ls_up bench. The _b shifters open on IN rising.
XEARLY_SMALL in on_early_small on_b_early_small vddd vdda 0 ls_up
XEARLY_LARGE in on_early_large on_b_early_large vddd vdda 0 ls_up
XLATE_SMALL in on_late_small on_b_late_small vddd vdda 0 ls_up_late
XLATE_LARGE in on_late_large on_b_late_large vddd vdda 0 ls_up_late
XEARLY_SMALL_B in_b on_early_small_b on_b_early_small_b vddd vdda 0 ls_up
XEARLY_LARGE_B in_b on_early_large_b on_b_early_large_b vddd vdda 0 ls_up
XLATE_SMALL_B in_b on_late_small_b on_b_late_small_b vddd vdda 0 ls_up_late
XLATE_LARGE_B in_b on_late_large_b on_b_late_large_b vddd vdda 0 ls_up_late

* SWITCH LOADS
* One transmission gate per output pair at VCM, as in the ls_up bench: 10 fF or
* 150 fF per output. The gates of the shifter without VDDA sit at 0 V, since VCM
* never leads VDDA.
.subckt small_gate ON ON_B VDDA VSS VCM
XN VCM ON VCM VSS sg13_hv_nmos w=7u l=0.45u
XP VCM ON_B VCM VDDA sg13_hv_pmos w=11.3u l=0.4u
.ends
.subckt large_gate ON ON_B VDDA VSS VCM
XN VCM ON VCM VSS sg13_hv_nmos w=124u l=0.45u ng=10
XP VCM ON_B VCM VDDA sg13_hv_pmos w=170u l=0.4u ng=10
.ends
XL_A_SMALL a_small a_b_small vdda 0 vcm small_gate
XL_B_SMALL b_small b_b_small vdda 0 vcm small_gate
XL_A_LARGE a_large a_b_large vdda 0 vcm large_gate
XL_B_LARGE b_large b_b_large vdda 0 vcm large_gate
XL_A_ABSENT a_absent a_b_absent vdda 0 vcm small_gate
XL_B_ABSENT b_absent b_b_absent vdda 0 vcm small_gate
XL_A_NO_VDDA a_no_vdda a_b_no_vdda vdda_absent 0 vdda_absent small_gate
XL_B_NO_VDDA b_no_vdda b_b_no_vdda vdda_absent 0 vdda_absent small_gate
XL_EARLY_SMALL on_early_small on_b_early_small vdda 0 vcm small_gate
XL_EARLY_LARGE on_early_large on_b_early_large vdda 0 vcm large_gate
XL_LATE_SMALL on_late_small on_b_late_small vdda 0 vcm small_gate
XL_LATE_LARGE on_late_large on_b_late_large vdda 0 vcm large_gate
XL_EARLY_SMALL_B on_early_small_b on_b_early_small_b vdda 0 vcm small_gate
XL_EARLY_LARGE_B on_early_large_b on_b_early_large_b vdda 0 vcm large_gate
XL_LATE_SMALL_B on_late_small_b on_b_late_small_b vdda 0 vcm small_gate
XL_LATE_LARGE_B on_late_large_b on_b_late_large_b vdda 0 vcm large_gate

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
* A gate starts to open when its NMOS gate falls to 90% or its PMOS gate rises to
* 10% of VDDA, and is fully open when both have passed 10% and 90%. Closing is the
* mirror image. Every time is taken from the input's 50% crossing on that edge.
let delay_ns = -1
let margin_ab_ns = 1000
let margin_ba_ns = 1000
let margin_open_close_ns = 1000
let margin_early_late_ns = 1000

* RISING EDGE
* B opens, A closes, the _b single shifters open and the others close.
let open_end = -1
let early_open_end = -1
let close_start = 1000
let co_open_start = 1000
foreach load small large
  meas tran n_fall when v(b_$load)=$&high fall=1 from=400n
  meas tran p_rise when v(b_b_$load)=$&low rise=1 from=400n
  meas tran n_low when v(b_$load)=$&low fall=1 from=400n
  meas tran p_high when v(b_b_$load)=$&high rise=1 from=400n
  let b_start = 1e9*(min(n_fall, p_rise) - t_rise)
  let b_end = 1e9*(max(n_low, p_high) - t_rise)
  meas tran n_rise when v(a_$load)=$&low rise=1 from=400n
  meas tran p_fall when v(a_b_$load)=$&high fall=1 from=400n
  meas tran n_mid when v(a_$load)=$&middle rise=1 from=400n
  meas tran p_mid when v(a_b_$load)=$&middle fall=1 from=400n
  let a_start = 1e9*(min(n_rise, p_fall) - t_rise)
  let a_mid = 1e9*(max(n_mid, p_mid) - t_rise)
  echo "rising ls_co $load: B opens from $&b_start to $&b_end ns, A closes from $&a_start ns, middle $&a_mid ns"
  let margin_ba_ns = min(margin_ba_ns, a_start - b_end)
  let open_end = max(open_end, b_end)
  let close_start = min(close_start, a_start)
  let delay_ns = max(delay_ns, a_mid)
  let co_open_start = min(co_open_start, b_start)
end
foreach shifter early_small_b early_large_b late_small_b late_large_b
  meas tran n_low when v(on_$shifter)=$&low fall=1 from=400n
  meas tran p_high when v(on_b_$shifter)=$&high rise=1 from=400n
  let end_ns = 1e9*(max(n_low, p_high) - t_rise)
  echo "rising $shifter opens by $&end_ns ns"
  let open_end = max(open_end, end_ns)
end
foreach shifter early_small_b early_large_b
  meas tran n_low when v(on_$shifter)=$&low fall=1 from=400n
  meas tran p_high when v(on_b_$shifter)=$&high rise=1 from=400n
  let early_open_end = max(early_open_end, 1e9*(max(n_low, p_high) - t_rise))
end
foreach shifter early_small early_large late_small late_large
  meas tran n_rise when v(on_$shifter)=$&low rise=1 from=400n
  meas tran p_fall when v(on_b_$shifter)=$&high fall=1 from=400n
  let start_ns = 1e9*(min(n_rise, p_fall) - t_rise)
  echo "rising $shifter closes from $&start_ns ns"
  let close_start = min(close_start, start_ns)
end
let margin_open_close_ns = min(margin_open_close_ns, close_start - open_end)
let margin_early_late_ns = min(margin_early_late_ns, co_open_start - early_open_end)

* FALLING EDGE
* A opens, B closes, the single shifters swap.
let open_end = -1
let early_open_end = -1
let close_start = 1000
let co_open_start = 1000
foreach load small large
  meas tran n_fall when v(a_$load)=$&high fall=1 from=800n
  meas tran p_rise when v(a_b_$load)=$&low rise=1 from=800n
  meas tran n_low when v(a_$load)=$&low fall=1 from=800n
  meas tran p_high when v(a_b_$load)=$&high rise=1 from=800n
  let a_start = 1e9*(min(n_fall, p_rise) - t_fall)
  let a_end = 1e9*(max(n_low, p_high) - t_fall)
  meas tran n_rise when v(b_$load)=$&low rise=1 from=800n
  meas tran p_fall when v(b_b_$load)=$&high fall=1 from=800n
  meas tran n_mid when v(b_$load)=$&middle rise=1 from=800n
  meas tran p_mid when v(b_b_$load)=$&middle fall=1 from=800n
  let b_start = 1e9*(min(n_rise, p_fall) - t_fall)
  let b_mid = 1e9*(max(n_mid, p_mid) - t_fall)
  echo "falling ls_co $load: A opens from $&a_start to $&a_end ns, B closes from $&b_start ns, middle $&b_mid ns"
  let margin_ab_ns = min(margin_ab_ns, b_start - a_end)
  let open_end = max(open_end, a_end)
  let close_start = min(close_start, b_start)
  let delay_ns = max(delay_ns, b_mid)
  let co_open_start = min(co_open_start, a_start)
end
foreach shifter early_small early_large late_small late_large
  meas tran n_low when v(on_$shifter)=$&low fall=1 from=800n
  meas tran p_high when v(on_b_$shifter)=$&high rise=1 from=800n
  let end_ns = 1e9*(max(n_low, p_high) - t_fall)
  echo "falling $shifter opens by $&end_ns ns"
  let open_end = max(open_end, end_ns)
end
foreach shifter early_small early_large
  meas tran n_low when v(on_$shifter)=$&low fall=1 from=800n
  meas tran p_high when v(on_b_$shifter)=$&high rise=1 from=800n
  let early_open_end = max(early_open_end, 1e9*(max(n_low, p_high) - t_fall))
end
foreach shifter early_small_b early_large_b late_small_b late_large_b
  meas tran n_rise when v(on_$shifter)=$&low rise=1 from=800n
  meas tran p_fall when v(on_b_$shifter)=$&high fall=1 from=800n
  let start_ns = 1e9*(min(n_rise, p_fall) - t_fall)
  echo "falling $shifter closes from $&start_ns ns"
  let close_start = min(close_start, start_ns)
end
let margin_open_close_ns = min(margin_open_close_ns, close_start - open_end)
let margin_early_late_ns = min(margin_early_late_ns, co_open_start - early_open_end)

* IDLE CURRENT
* A closed from 760 ns, B closed from 960 ns, each long after SLOW has settled.
let idle_worst = 0
foreach load small large
  meas tran idle_a avg i(vsup_co_$load) from=760n to=795n
  meas tran idle_b avg i(vsup_co_$load) from=960n to=995n
  let idle_worst = max(idle_worst, max(abs(idle_a), abs(idle_b)))
end
let idda_static_na = 1e9*idle_worst

* VDDD ABSENT
* B must sit closed and A open once VDDA is up.
meas tran a_high max v(a_absent) from=300n to=1000n
meas tran a_b_low min v(a_b_absent) from=300n to=1000n
meas tran b_low min v(b_absent) from=300n to=1000n
meas tran b_b_high max v(b_b_absent) from=300n to=1000n
let off_a_v = max(a_high, vdda_level - a_b_low)
let off_b_v = max(vdda_level - b_low, b_b_high)

* VDDA ABSENT
* IN held high from VDDD. The current leaves through the latch into the absent
* VDDA pin, as in ls_up.
meas tran vdda_absent_current avg i(vdda_absent) from=900n to=1000n
let vdda_absent_ua = 1e6*abs(vdda_absent_current)

print margin_ab_ns margin_ba_ns margin_open_close_ns margin_early_late_ns delay_ns off_a_v off_b_v idda_static_na vdda_absent_ua
.endc
.end
