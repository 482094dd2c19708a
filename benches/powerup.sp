albite-ratio power-up in either supply order, then a sign decision, order {order}

.include $ROOT/cells/albite_core.spice
.include $ROOT/benches/albite_logic.inc
.model albite_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/albite_ctrl.vvp"]

* ORDERS
* Order 1 raises VDDA with VIN, VCM and VREF from 0 to 2 us and VDDD from 2 to 4 us.
* Order 2 raises VDDD first and VDDA with the inputs from 2 to 4 us. The inputs never
* lead VDDA. RST_N stays low until VDDD is up, and START is taken at 5 us.
.param t_analog = {order == 1 ? 0 : 2u}
.param t_logic = {order == 1 ? 2u : 0}
.param vdiff = {(order == 1 ? 1 : -1) * 0.0078125}
.csparam order_number = {order}
.csparam vddd_level = {vddd / 2}
.csparam expected = {order == 1 ? 1 : 0}

* SUPPLIES AND REFERENCES
vdda vdda 0 pwl(0 0 {t_analog} 0 {t_analog + 2u} {vdd})
vddd vddd 0 pwl(0 0 {t_logic} 0 {t_logic + 2u} {vddd})
vcm_source vcm_s 0 pwl(0 0 {t_analog} 0 {t_analog + 2u} 1.5)
rcm vcm_s vcm_bench 100
ccm vcm_bench 0 1n
vcm_pin vcm_bench vcm 0
vref_source vref_s 0 pwl(0 0 {t_analog} 0 {t_analog + 2u} 1.0)
rref vref_s vref_bench 100
cref vref_bench 0 1n
vref_pin vref_bench vref 0
vin_source vin_s 0 pwl(0 0 {t_analog} 0 {t_analog + 2u} {1.5 + vdiff})
rin vin_s vin_bench 1k
vin_pin vin_bench vin 0
ibias_source 0 ibias pwl(0 0 {t_analog} 0 {t_analog + 2u} 10u)
rbias 0 ibias 10meg

* AOUT LOAD
* 10 pF and 100 kohm to a mid-rail of the load's own, never to the VCM pin
vaout_return aout_return 0 pwl(0 0 {t_analog} 0 {t_analog + 2u} 1.5)
raout aout aout_return 100k
caout aout 0 10p

* LOGIC INPUTS
* x = y = 1. CLK runs from the start.
vclk clk 0 pulse(0 {vddd} 0.999u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 4.3u 0 4.302u {vddd})
vstart start 0 pwl(0 0 4.75u 0 4.752u {vddd} 5.75u {vddd} 5.752u 0)
vxs x_sign 0 0
vx3 x3 0 0
vx2 x2 0 0
vx1 x1 0 0
vx0 x0 0 {vddd}
vy3 y3 0 0
vy2 y2 0 0
vy1 y1 0 0
vy0 y0 0 {vddd}

* CONVERTER
* Every switch drive leaves the sequencer through sg13g2_buf_2 on the VDDD
* node, so with VDDD absent each shifter input truly sits at 0 V.
xlogic clk rst_n start x_sign x3 x2 x1 x0 y3 y2 y1 y0 dec
+ z_sign z6 z5 z4 z3 z2 z1 z0 done err
+ l_res l_zf l_hold l_cc l_clamp l_xt3 l_xt2 l_xt1 l_xt0 l_yt3 l_yt2 l_yt1
+ l_yt0 l_xi3 l_xi2 l_xi1 l_xi0 l_yo3 l_yo2 l_yo1 l_yo0 l_zm7 l_zm6 l_zm5
+ l_zm4 l_zm3 l_zm2 l_zm1 l_zm0 l_fo l_store l_sp2 l_sp1 l_hpos l_hneg albite_logic
xbuf_res res l_res vddd 0 sg13g2_buf_2
xbuf_zf zf l_zf vddd 0 sg13g2_buf_2
xbuf_hold hold l_hold vddd 0 sg13g2_buf_2
xbuf_cc cc l_cc vddd 0 sg13g2_buf_2
xbuf_clamp clamp l_clamp vddd 0 sg13g2_buf_2
xbuf_xt3 xt3 l_xt3 vddd 0 sg13g2_buf_2
xbuf_xt2 xt2 l_xt2 vddd 0 sg13g2_buf_2
xbuf_xt1 xt1 l_xt1 vddd 0 sg13g2_buf_2
xbuf_xt0 xt0 l_xt0 vddd 0 sg13g2_buf_2
xbuf_yt3 yt3 l_yt3 vddd 0 sg13g2_buf_2
xbuf_yt2 yt2 l_yt2 vddd 0 sg13g2_buf_2
xbuf_yt1 yt1 l_yt1 vddd 0 sg13g2_buf_2
xbuf_yt0 yt0 l_yt0 vddd 0 sg13g2_buf_2
xbuf_xi3 xi3 l_xi3 vddd 0 sg13g2_buf_2
xbuf_xi2 xi2 l_xi2 vddd 0 sg13g2_buf_2
xbuf_xi1 xi1 l_xi1 vddd 0 sg13g2_buf_2
xbuf_xi0 xi0 l_xi0 vddd 0 sg13g2_buf_2
xbuf_yo3 yo3 l_yo3 vddd 0 sg13g2_buf_2
xbuf_yo2 yo2 l_yo2 vddd 0 sg13g2_buf_2
xbuf_yo1 yo1 l_yo1 vddd 0 sg13g2_buf_2
xbuf_yo0 yo0 l_yo0 vddd 0 sg13g2_buf_2
xbuf_zm7 zm7 l_zm7 vddd 0 sg13g2_buf_2
xbuf_zm6 zm6 l_zm6 vddd 0 sg13g2_buf_2
xbuf_zm5 zm5 l_zm5 vddd 0 sg13g2_buf_2
xbuf_zm4 zm4 l_zm4 vddd 0 sg13g2_buf_2
xbuf_zm3 zm3 l_zm3 vddd 0 sg13g2_buf_2
xbuf_zm2 zm2 l_zm2 vddd 0 sg13g2_buf_2
xbuf_zm1 zm1 l_zm1 vddd 0 sg13g2_buf_2
xbuf_zm0 zm0 l_zm0 vddd 0 sg13g2_buf_2
xbuf_fo fo l_fo vddd 0 sg13g2_buf_2
xbuf_store store l_store vddd 0 sg13g2_buf_2
xbuf_sp2 sp2 l_sp2 vddd 0 sg13g2_buf_2
xbuf_sp1 sp1 l_sp1 vddd 0 sg13g2_buf_2
xbuf_hpos hpos l_hpos vddd 0 sg13g2_buf_2
xbuf_hneg hneg l_hneg vddd 0 sg13g2_buf_2
xcore vdda vddd 0 vin vcm vref ibias dec aout
+ res zf hold cc clamp xt3 xt2 xt1 xt0 yt3 yt2 yt1
+ yt0 xi3 xi2 xi1 xi0 yo3 yo2 yo1 yo0 zm7 zm6 zm5
+ zm4 zm3 zm2 zm1 zm0 fo store sp2 sp1 hpos hneg albite_core

.option klu

.control
* XSPICE lowers trtol to 1 for its event devices; 7 is ngspice's own default for analog
set xtrtol=7
save v(dec) i(vdda) i(vddd) i(vin_pin) i(vcm_pin) i(vref_pin)
* largest step 10 ns; the error control takes finer steps at every edge
tran 2n 7u 0 10n
if order_number eq 1
  meas tran vin_high max i(vin_pin) from=0 to=2u
  meas tran vin_low min i(vin_pin) from=0 to=2u
  meas tran vcm_high max i(vcm_pin) from=0 to=2u
  meas tran vcm_low min i(vcm_pin) from=0 to=2u
  meas tran vref_high max i(vref_pin) from=0 to=2u
  meas tran vref_low min i(vref_pin) from=0 to=2u
  let vin_peak = max(abs(vin_high), abs(vin_low))
  let vcm_peak = max(abs(vcm_high), abs(vcm_low))
  let vref_peak = max(abs(vref_high), abs(vref_low))
  let input_ua = 1e6 * max(vin_peak, max(vcm_peak, vref_peak))
  print input_ua
else
  meas tran vddd_high max i(vddd) from=0 to=2u
  meas tran vddd_low min i(vddd) from=0 to=2u
  let iddd_ua = 1e6 * max(abs(vddd_high), abs(vddd_low))
  print iddd_ua
  * what VDDD drives into the VDDA pin, which the bench holds at 0 V
  meas tran vdda_high max i(vdda) from=0 to=2u
  meas tran vdda_low min i(vdda) from=0 to=2u
  let vdda_pin_ua = 1e6 * max(abs(vdda_high), abs(vdda_low))
  print vdda_pin_ua
end
meas tran dec_level find v(dec) at = 6.98u
let decided = 0
if dec_level gt vddd_level
  let decided = 1
end
let sign_errors = abs(decided - expected)
print dec_level
print sign_errors
.endc
.end
