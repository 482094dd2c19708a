A1 in the SAMPLE loop at x = y = 1: Sres charge, supply current, slew, linearity and clipping

* BENCH SUBCIRCUITS
.subckt bench_switch A B ON ON_B VDDA VSS size=1
xn A ON B VSS sg13_hv_nmos w={1.2u*size} l=0.45u ng={size}
xp A ON_B B VDDA sg13_hv_pmos w={1.2u*size} l=0.4u ng={size}
.ends

* SUPPLIES AND RAILS
* VDDA rises first, VCM with it. The first falling clock edge is at 2.5 us.
vdd vdda 0 pwl(0 0 200n {vdd})
vcm_source cm_source 0 pwl(0 0 200n 1.5)
rcm cm_source vcm 100
ccm vcm 0 1n
vin_source in_source 0 pwl(0 0 200n 1.5 3.1u 1.5 3.11u {1.5+1.05} 4.1u {1.5+1.05} 4.11u {1.5-1.05}
+ 5.1u {1.5-1.05} 5.11u 2.5 6.1u 2.5 6.11u 0.5)
rin in_source vin 1k
* bias cell stand-in, cascoded NMOS mirror
ibias vdda sink_cascode 10u
rbias vdda sink_cascode 10meg
xsink_reference_cascode sink_cascode sink_cascode sink_gate 0 sg13_hv_nmos w=4u l=1u
xsink_reference sink_gate sink_gate 0 0 sg13_hv_nmos w=4u l=2u
xsink_cascode ib sink_cascode sink 0 sg13_hv_nmos w=4u l=1u
xsink sink sink_gate 0 0 sg13_hv_nmos w=4u l=2u

* SWITCH DRIVE
* Early pair (Sres): opens on the falling clock edge, closes 10 ns after the rising one.
* Late pairs (bottom plates) follow 5 ns behind. A closed-high drive is the supply ramp
* plus a negative pulse, so that no gate runs ahead of VDDA at power-up.
vramp ramp 0 pwl(0 0 200n {vdd})
vres res ramp pulse(0 {-vdd} 2.5u 2n 2n 508n 1u)
vres_b res_b 0 pulse(0 {vdd} 2.5u 2n 2n 508n 1u)
vphase1 phase1 ramp pulse(0 {-vdd} 2.505u 2n 2n 508n 1u)
vphase1_b phase1_b 0 pulse(0 {vdd} 2.505u 2n 2n 508n 1u)
vphase2 phase2 0 pulse(0 {vdd} 2.515u 2n 2n 488n 1u)
vphase2_b phase2_b ramp pulse(0 {-vdd} 2.515u 2n 2n 488n 1u)
vselect select 0 pwl(0 0 5.2u 0 5.202u {vdd})
vselect_b select_b ramp pwl(0 0 5.2u 0 5.202u {-vdd})

* A1
vsupply vdda vdda_a1 0
xdut sn sn o1 vcm res res_b ib vdda_a1 0 a1_ota

* LOAD
* Cx and Cy one unit each, with their top gates held on. Two more Cx units join SN from the
* fourth clock on (top gate closed during reset), so the last two transfers ask for +-3 V.
xca o1 vcm cap_cmim w=25.8u l=25.8u
co1 o1 0 0.2p
csn sn 0 0.1p
xtop_x sn top_x vdda 0 vdda 0 bench_switch
xtop_y sn top_y vdda 0 vdda 0 bench_switch
xcx top_x bottom_x cap_cmim w=21.6u l=21.6u
xcy top_y bottom_y cap_cmim w=21.6u l=21.6u
xcx_in bottom_x vin phase1 phase1_b vdda 0 bench_switch
xcx_cm bottom_x vcm phase2 phase2_b vdda 0 bench_switch
xcy_cm bottom_y vcm phase1 phase1_b vdda 0 bench_switch
xcy_out bottom_y o1 phase2 phase2_b vdda 0 bench_switch
xtop_extra sn top_extra select select_b vdda 0 bench_switch size=2
xcx_extra1 top_extra bottom_extra cap_cmim w=21.6u l=21.6u
xcx_extra2 top_extra bottom_extra cap_cmim w=21.6u l=21.6u
xcx_extra_in bottom_extra vin phase1 phase1_b vdda 0 bench_switch size=2
xcx_extra_cm bottom_extra vcm phase2 phase2_b vdda 0 bench_switch size=2

.control
save v(o1) v(vcm) v(vin) v(sn) i(vsupply)
tran 0.2n 7.5u

* static current, A1 in reset before the first transfer
meas tran idda_a avg i(vsupply) from=2.2u to=2.45u
let idda_ua = idda_a*1e6

* held O1 at the end of each transfer, and VIN as sampled
meas tran held_zero find v(o1) at=2.99u
meas tran cm_zero find v(vcm) at=2.99u
meas tran held_pos find v(o1) at=3.99u
meas tran cm_pos find v(vcm) at=3.99u
meas tran vin_pos find v(vin) at=3.495u
meas tran held_neg find v(o1) at=4.99u
meas tran cm_neg find v(vcm) at=4.99u
meas tran vin_neg find v(vin) at=4.495u
meas tran held_high find v(o1) at=5.99u
meas tran cm_high find v(vcm) at=5.99u
meas tran held_low find v(o1) at=6.99u
meas tran cm_low find v(vcm) at=6.99u

* Sres charge left on SN. With VIN = VCM the ideal held O1 is VCM, so q = -Cy (O1 - VCM).
* Cy is taken at its nominal 703 fF; the cap corners move it by about 10 %.
let sres_charge_fc = -703.3e-15*(held_zero - cm_zero)*1e15

* Linearity at VCM +- 1.05 V, referred to the zero transfer. At this beta (about 0.45) an error of
* 0.13 mV is an open-loop gain of 84 dB averaged over the swing.
let linear_pos_mv = 1000*((held_pos - cm_pos) - (held_zero - cm_zero) - (vin_pos - cm_pos))
let linear_neg_mv = 1000*((held_neg - cm_neg) - (held_zero - cm_zero) - (vin_neg - cm_neg))

* clipping, x = 3 and VIN - VCM = +-1 V
let clip_pos_v = held_high - cm_high
let clip_neg_v = held_low - cm_low

* slew, 20 to 80 % of the 1.05 V transfers
meas tran rise_time trig v(o1) val=1.71 rise=1 td=3.5u targ v(o1) val=2.34 rise=1 td=3.5u
meas tran fall_time trig v(o1) val=1.29 fall=1 td=4.5u targ v(o1) val=0.66 fall=1 td=4.5u
let slew_rise = 0.63/rise_time/1e6
let slew_fall = 0.63/fall_time/1e6
let slew_v_per_us = slew_rise
if slew_fall lt slew_rise
  let slew_v_per_us = slew_fall
end

print idda_ua
print sres_charge_fc
print linear_pos_mv linear_neg_mv
print clip_pos_v clip_neg_v
print slew_rise slew_fall slew_v_per_us
.endc
.end
