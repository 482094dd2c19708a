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
+ l_yt0 l_xi3 l_xi2 l_xi1 l_xi0 l_xc3 l_xc2 l_xc1 l_xc0 l_yc3 l_yc2 l_yc1
+ l_yc0 l_yo3 l_yo2 l_yo1 l_yo0 l_zr7 l_zr6 l_zr5 l_zr4 l_zr3 l_zr2 l_zr1
+ l_zr0 l_zs7 l_zs6 l_zs5 l_zs4 l_zs3 l_zs2 l_zs1 l_zs0 l_fc l_fo albite_logic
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
xbuf_xc3 xc3 l_xc3 vddd 0 sg13g2_buf_2
xbuf_xc2 xc2 l_xc2 vddd 0 sg13g2_buf_2
xbuf_xc1 xc1 l_xc1 vddd 0 sg13g2_buf_2
xbuf_xc0 xc0 l_xc0 vddd 0 sg13g2_buf_2
xbuf_yc3 yc3 l_yc3 vddd 0 sg13g2_buf_2
xbuf_yc2 yc2 l_yc2 vddd 0 sg13g2_buf_2
xbuf_yc1 yc1 l_yc1 vddd 0 sg13g2_buf_2
xbuf_yc0 yc0 l_yc0 vddd 0 sg13g2_buf_2
xbuf_yo3 yo3 l_yo3 vddd 0 sg13g2_buf_2
xbuf_yo2 yo2 l_yo2 vddd 0 sg13g2_buf_2
xbuf_yo1 yo1 l_yo1 vddd 0 sg13g2_buf_2
xbuf_yo0 yo0 l_yo0 vddd 0 sg13g2_buf_2
xbuf_zr7 zr7 l_zr7 vddd 0 sg13g2_buf_2
xbuf_zr6 zr6 l_zr6 vddd 0 sg13g2_buf_2
xbuf_zr5 zr5 l_zr5 vddd 0 sg13g2_buf_2
xbuf_zr4 zr4 l_zr4 vddd 0 sg13g2_buf_2
xbuf_zr3 zr3 l_zr3 vddd 0 sg13g2_buf_2
xbuf_zr2 zr2 l_zr2 vddd 0 sg13g2_buf_2
xbuf_zr1 zr1 l_zr1 vddd 0 sg13g2_buf_2
xbuf_zr0 zr0 l_zr0 vddd 0 sg13g2_buf_2
xbuf_zs7 zs7 l_zs7 vddd 0 sg13g2_buf_2
xbuf_zs6 zs6 l_zs6 vddd 0 sg13g2_buf_2
xbuf_zs5 zs5 l_zs5 vddd 0 sg13g2_buf_2
xbuf_zs4 zs4 l_zs4 vddd 0 sg13g2_buf_2
xbuf_zs3 zs3 l_zs3 vddd 0 sg13g2_buf_2
xbuf_zs2 zs2 l_zs2 vddd 0 sg13g2_buf_2
xbuf_zs1 zs1 l_zs1 vddd 0 sg13g2_buf_2
xbuf_zs0 zs0 l_zs0 vddd 0 sg13g2_buf_2
xbuf_fc fc l_fc vddd 0 sg13g2_buf_2
xbuf_fo fo l_fo vddd 0 sg13g2_buf_2
xcore vdda vddd 0 vin vcm vref ibias dec
+ res zf hold cc clamp xt3 xt2 xt1 xt0 yt3 yt2 yt1
+ yt0 xi3 xi2 xi1 xi0 xc3 xc2 xc1 xc0 yc3 yc2 yc1
+ yc0 yo3 yo2 yo1 yo0 zr7 zr6 zr5 zr4 zr3 zr2 zr1
+ zr0 zs7 zs6 zs5 zs4 zs3 zs2 zs1 zs0 fc fo albite_core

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
