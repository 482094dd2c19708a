* A1 with both arrays, A2 and the S/H on O1 and the bias cell, their switches held by DC gate drives
* in one configuration of the conversion. INN is a port of its own, so that the loop can
* be opened at the INN-SN join. A 1e12 H choke from O1 to SN stands for the charge held
* on SN once Sres is open; it sets the operating point and is open at every frequency
* of the sweep.
.subckt a1_config INN SN O1 VDDA VSS res=1 zf=0 hold=1 cc=1 clamp=0 xt=0 yt=0 xi=0 yo=0 fo=0 zs=1
+ store=1 sample=0
xa1 INN SN o1 vcm g_res g_res_b ib_a1 VDDA VSS a1_ota
xxy SN vin vcm o1
+ g_xt0 g_xt0_b g_xt1 g_xt1_b g_xt2 g_xt2_b g_xt3 g_xt3_b
+ g_xi0 g_xi0_b g_xi1 g_xi1_b g_xi2 g_xi2_b g_xi3 g_xi3_b
+ g_xc0 g_xc0_b g_xc1 g_xc1_b g_xc2 g_xc2_b g_xc3 g_xc3_b
+ g_yt0 g_yt0_b g_yt1 g_yt1_b g_yt2 g_yt2_b g_yt3 g_yt3_b
+ g_yc0 g_yc0_b g_yc1 g_yc1_b g_yc2 g_yc2_b g_yc3 g_yc3_b
+ g_yo0 g_yo0_b g_yo1 g_yo1_b g_yo2 g_yo2_b g_yo3 g_yo3_b
+ VDDA VSS xy_array
xzf SN o1 vcm vref g_zf g_zf_b g_fc g_fc_b g_fo g_fo_b
+ g_zr0 g_zr0_b g_zs0 g_zr1 g_zr1_b g_zs1 g_zr2 g_zr2_b g_zs2 g_zr3 g_zr3_b g_zs3
+ g_zr4 g_zr4_b g_zs4 g_zr5 g_zr5_b g_zs5 g_zr6 g_zr6_b g_zs6 g_zr7 g_zr7_b g_zs7
+ VDDA VSS zf_array
xa2 o1 vcm a2_out g_hold g_hold_b g_cc g_cc_b g_clamp g_clamp_b ib_a2 VDDA VSS a2_cmp
xdown a2_out dec vddd VDDA VSS ls_down
xa3 o1 vcm aout g_store g_store_b g_sp2 g_sp2_b g_sp1 g_sp1_b g_hpos g_hpos_b
+ g_hneg g_hneg_b ib_a3 VDDA VSS a3_sh
xbias ibias ib_a1 ib_a2 ib_a3 VDDA VSS bias
lhold o1 SN 1e12
* wire load estimate, as in albite_core
cwo1 o1 VSS 200f
cwsn SN VSS 60f

* bench rails
vddd_source vddd VSS {vddd}
vcm_source vcm_s VSS 1.5
rcm vcm_s vcm 100
ccm vcm VSS 1n
vref_source vref_s VSS 1.0
rref vref_s vref 100
cref vref VSS 1n
vin_source vin_s VSS 1.5
rin vin_s vin 1k
ibias_source VSS ibias 10u
rbias VSS ibias 10meg
vaout_return aout_return VSS 1.5
raout aout aout_return 100k
caout aout VSS 10p

* gate drives
vres g_res VSS {(res) * vdd}
vres_b g_res_b VSS {(1 - (res)) * vdd}
vzf g_zf VSS {(zf) * vdd}
vzf_b g_zf_b VSS {(1 - (zf)) * vdd}
vhold g_hold VSS {(hold) * vdd}
vhold_b g_hold_b VSS {(1 - (hold)) * vdd}
vcc g_cc VSS {(cc) * vdd}
vcc_b g_cc_b VSS {(1 - (cc)) * vdd}
vclamp g_clamp VSS {(clamp) * vdd}
vclamp_b g_clamp_b VSS {(1 - (clamp)) * vdd}
vstore g_store VSS {(store) * vdd}
vstore_b g_store_b VSS {(1 - (store)) * vdd}
vsp2 g_sp2 VSS {(sample) * vdd}
vsp2_b g_sp2_b VSS {(1 - (sample)) * vdd}
vsp1 g_sp1 VSS {(sample) * vdd}
vsp1_b g_sp1_b VSS {(1 - (sample)) * vdd}
vhpos g_hpos VSS 0
vhpos_b g_hpos_b VSS {vdd}
vhneg g_hneg VSS 0
vhneg_b g_hneg_b VSS {vdd}
vfo g_fo VSS {(fo) * vdd}
vfo_b g_fo_b VSS {(1 - (fo)) * vdd}
vfc g_fc VSS {(1 - fo) * vdd}
vfc_b g_fc_b VSS {(1 - (1 - fo)) * vdd}
vxt0 g_xt0 VSS {(floor(xt / 1) - 2 * floor(xt / 2)) * vdd}
vxt0_b g_xt0_b VSS {(1 - (floor(xt / 1) - 2 * floor(xt / 2))) * vdd}
vyt0 g_yt0 VSS {(floor(yt / 1) - 2 * floor(yt / 2)) * vdd}
vyt0_b g_yt0_b VSS {(1 - (floor(yt / 1) - 2 * floor(yt / 2))) * vdd}
vxi0 g_xi0 VSS {(floor(xi / 1) - 2 * floor(xi / 2)) * vdd}
vxi0_b g_xi0_b VSS {(1 - (floor(xi / 1) - 2 * floor(xi / 2))) * vdd}
vxc0 g_xc0 VSS {(1 - (floor(xi / 1) - 2 * floor(xi / 2))) * vdd}
vxc0_b g_xc0_b VSS {(1 - (1 - (floor(xi / 1) - 2 * floor(xi / 2)))) * vdd}
vyo0 g_yo0 VSS {(floor(yo / 1) - 2 * floor(yo / 2)) * vdd}
vyo0_b g_yo0_b VSS {(1 - (floor(yo / 1) - 2 * floor(yo / 2))) * vdd}
vyc0 g_yc0 VSS {(1 - (floor(yo / 1) - 2 * floor(yo / 2))) * vdd}
vyc0_b g_yc0_b VSS {(1 - (1 - (floor(yo / 1) - 2 * floor(yo / 2)))) * vdd}
vxt1 g_xt1 VSS {(floor(xt / 2) - 2 * floor(xt / 4)) * vdd}
vxt1_b g_xt1_b VSS {(1 - (floor(xt / 2) - 2 * floor(xt / 4))) * vdd}
vyt1 g_yt1 VSS {(floor(yt / 2) - 2 * floor(yt / 4)) * vdd}
vyt1_b g_yt1_b VSS {(1 - (floor(yt / 2) - 2 * floor(yt / 4))) * vdd}
vxi1 g_xi1 VSS {(floor(xi / 2) - 2 * floor(xi / 4)) * vdd}
vxi1_b g_xi1_b VSS {(1 - (floor(xi / 2) - 2 * floor(xi / 4))) * vdd}
vxc1 g_xc1 VSS {(1 - (floor(xi / 2) - 2 * floor(xi / 4))) * vdd}
vxc1_b g_xc1_b VSS {(1 - (1 - (floor(xi / 2) - 2 * floor(xi / 4)))) * vdd}
vyo1 g_yo1 VSS {(floor(yo / 2) - 2 * floor(yo / 4)) * vdd}
vyo1_b g_yo1_b VSS {(1 - (floor(yo / 2) - 2 * floor(yo / 4))) * vdd}
vyc1 g_yc1 VSS {(1 - (floor(yo / 2) - 2 * floor(yo / 4))) * vdd}
vyc1_b g_yc1_b VSS {(1 - (1 - (floor(yo / 2) - 2 * floor(yo / 4)))) * vdd}
vxt2 g_xt2 VSS {(floor(xt / 4) - 2 * floor(xt / 8)) * vdd}
vxt2_b g_xt2_b VSS {(1 - (floor(xt / 4) - 2 * floor(xt / 8))) * vdd}
vyt2 g_yt2 VSS {(floor(yt / 4) - 2 * floor(yt / 8)) * vdd}
vyt2_b g_yt2_b VSS {(1 - (floor(yt / 4) - 2 * floor(yt / 8))) * vdd}
vxi2 g_xi2 VSS {(floor(xi / 4) - 2 * floor(xi / 8)) * vdd}
vxi2_b g_xi2_b VSS {(1 - (floor(xi / 4) - 2 * floor(xi / 8))) * vdd}
vxc2 g_xc2 VSS {(1 - (floor(xi / 4) - 2 * floor(xi / 8))) * vdd}
vxc2_b g_xc2_b VSS {(1 - (1 - (floor(xi / 4) - 2 * floor(xi / 8)))) * vdd}
vyo2 g_yo2 VSS {(floor(yo / 4) - 2 * floor(yo / 8)) * vdd}
vyo2_b g_yo2_b VSS {(1 - (floor(yo / 4) - 2 * floor(yo / 8))) * vdd}
vyc2 g_yc2 VSS {(1 - (floor(yo / 4) - 2 * floor(yo / 8))) * vdd}
vyc2_b g_yc2_b VSS {(1 - (1 - (floor(yo / 4) - 2 * floor(yo / 8)))) * vdd}
vxt3 g_xt3 VSS {(floor(xt / 8) - 2 * floor(xt / 16)) * vdd}
vxt3_b g_xt3_b VSS {(1 - (floor(xt / 8) - 2 * floor(xt / 16))) * vdd}
vyt3 g_yt3 VSS {(floor(yt / 8) - 2 * floor(yt / 16)) * vdd}
vyt3_b g_yt3_b VSS {(1 - (floor(yt / 8) - 2 * floor(yt / 16))) * vdd}
vxi3 g_xi3 VSS {(floor(xi / 8) - 2 * floor(xi / 16)) * vdd}
vxi3_b g_xi3_b VSS {(1 - (floor(xi / 8) - 2 * floor(xi / 16))) * vdd}
vxc3 g_xc3 VSS {(1 - (floor(xi / 8) - 2 * floor(xi / 16))) * vdd}
vxc3_b g_xc3_b VSS {(1 - (1 - (floor(xi / 8) - 2 * floor(xi / 16)))) * vdd}
vyo3 g_yo3 VSS {(floor(yo / 8) - 2 * floor(yo / 16)) * vdd}
vyo3_b g_yo3_b VSS {(1 - (floor(yo / 8) - 2 * floor(yo / 16))) * vdd}
vyc3 g_yc3 VSS {(1 - (floor(yo / 8) - 2 * floor(yo / 16))) * vdd}
vyc3_b g_yc3_b VSS {(1 - (1 - (floor(yo / 8) - 2 * floor(yo / 16)))) * vdd}
vzs0 g_zs0 VSS {(floor(zs / 1) - 2 * floor(zs / 2)) * vdd}
vzs0_b g_zs0_b VSS {(1 - (floor(zs / 1) - 2 * floor(zs / 2))) * vdd}
vzr0 g_zr0 VSS {(1 - (floor(zs / 1) - 2 * floor(zs / 2))) * vdd}
vzr0_b g_zr0_b VSS {(1 - (1 - (floor(zs / 1) - 2 * floor(zs / 2)))) * vdd}
vzs1 g_zs1 VSS {(floor(zs / 2) - 2 * floor(zs / 4)) * vdd}
vzs1_b g_zs1_b VSS {(1 - (floor(zs / 2) - 2 * floor(zs / 4))) * vdd}
vzr1 g_zr1 VSS {(1 - (floor(zs / 2) - 2 * floor(zs / 4))) * vdd}
vzr1_b g_zr1_b VSS {(1 - (1 - (floor(zs / 2) - 2 * floor(zs / 4)))) * vdd}
vzs2 g_zs2 VSS {(floor(zs / 4) - 2 * floor(zs / 8)) * vdd}
vzs2_b g_zs2_b VSS {(1 - (floor(zs / 4) - 2 * floor(zs / 8))) * vdd}
vzr2 g_zr2 VSS {(1 - (floor(zs / 4) - 2 * floor(zs / 8))) * vdd}
vzr2_b g_zr2_b VSS {(1 - (1 - (floor(zs / 4) - 2 * floor(zs / 8)))) * vdd}
vzs3 g_zs3 VSS {(floor(zs / 8) - 2 * floor(zs / 16)) * vdd}
vzs3_b g_zs3_b VSS {(1 - (floor(zs / 8) - 2 * floor(zs / 16))) * vdd}
vzr3 g_zr3 VSS {(1 - (floor(zs / 8) - 2 * floor(zs / 16))) * vdd}
vzr3_b g_zr3_b VSS {(1 - (1 - (floor(zs / 8) - 2 * floor(zs / 16)))) * vdd}
vzs4 g_zs4 VSS {(floor(zs / 16) - 2 * floor(zs / 32)) * vdd}
vzs4_b g_zs4_b VSS {(1 - (floor(zs / 16) - 2 * floor(zs / 32))) * vdd}
vzr4 g_zr4 VSS {(1 - (floor(zs / 16) - 2 * floor(zs / 32))) * vdd}
vzr4_b g_zr4_b VSS {(1 - (1 - (floor(zs / 16) - 2 * floor(zs / 32)))) * vdd}
vzs5 g_zs5 VSS {(floor(zs / 32) - 2 * floor(zs / 64)) * vdd}
vzs5_b g_zs5_b VSS {(1 - (floor(zs / 32) - 2 * floor(zs / 64))) * vdd}
vzr5 g_zr5 VSS {(1 - (floor(zs / 32) - 2 * floor(zs / 64))) * vdd}
vzr5_b g_zr5_b VSS {(1 - (1 - (floor(zs / 32) - 2 * floor(zs / 64)))) * vdd}
vzs6 g_zs6 VSS {(floor(zs / 64) - 2 * floor(zs / 128)) * vdd}
vzs6_b g_zs6_b VSS {(1 - (floor(zs / 64) - 2 * floor(zs / 128))) * vdd}
vzr6 g_zr6 VSS {(1 - (floor(zs / 64) - 2 * floor(zs / 128))) * vdd}
vzr6_b g_zr6_b VSS {(1 - (1 - (floor(zs / 64) - 2 * floor(zs / 128)))) * vdd}
vzs7 g_zs7 VSS {(floor(zs / 128) - 2 * floor(zs / 256)) * vdd}
vzs7_b g_zs7_b VSS {(1 - (floor(zs / 128) - 2 * floor(zs / 256))) * vdd}
vzr7 g_zr7 VSS {(1 - (floor(zs / 128) - 2 * floor(zs / 256))) * vdd}
vzr7_b g_zr7_b VSS {(1 - (1 - (floor(zs / 128) - 2 * floor(zs / 256)))) * vdd}
.ends a1_config
