.subckt albite_core VDDA VDDD VSS VIN VCM VREF IBIAS DEC AOUT
+ RES ZF HOLD CC CLAMP XT3 XT2 XT1 XT0 YT3 YT2 YT1
+ YT0 XI3 XI2 XI1 XI0 YO3 YO2 YO1 YO0 ZM7 ZM6 ZM5
+ ZM4 ZM3 ZM2 ZM1 ZM0 FO STORE SP2 SP1 HPOS HNEG

* BIAS
xbias IBIAS ib_a1 ib_a2 ib_a3 VDDA VSS bias

* A1 AND THE ARRAYS
* INN is tied to SN here; the loop bench opens this join.
xa1 sn sn o1 VCM g_res g_res_b ib_a1 VDDA VSS a1_ota
xxy sn VIN VCM o1
+ g_xt0 g_xt0_b g_xt1 g_xt1_b g_xt2 g_xt2_b g_xt3 g_xt3_b
+ g_xi0 g_xi0_b g_xi1 g_xi1_b g_xi2 g_xi2_b g_xi3 g_xi3_b
+ g_xc0 g_xc0_b g_xc1 g_xc1_b g_xc2 g_xc2_b g_xc3 g_xc3_b
+ g_yt0 g_yt0_b g_yt1 g_yt1_b g_yt2 g_yt2_b g_yt3 g_yt3_b
+ g_yc0 g_yc0_b g_yc1 g_yc1_b g_yc2 g_yc2_b g_yc3 g_yc3_b
+ g_yo0 g_yo0_b g_yo1 g_yo1_b g_yo2 g_yo2_b g_yo3 g_yo3_b
+ VDDA VSS xy_array
xzf sn o1 VCM VREF g_zf g_zf_b g_fc g_fc_b g_fo g_fo_b
+ g_zr0 g_zr0_b g_zs0 g_zr1 g_zr1_b g_zs1 g_zr2 g_zr2_b g_zs2 g_zr3 g_zr3_b g_zs3
+ g_zr4 g_zr4_b g_zs4 g_zr5 g_zr5_b g_zs5 g_zr6 g_zr6_b g_zs6 g_zr7 g_zr7_b g_zs7
+ VDDA VSS zf_array

* A2 AND THE DECISION
xa2 o1 VCM a2_out g_hold g_hold_b g_cc g_cc_b g_clamp g_clamp_b ib_a2 VDDA VSS a2_cmp
xdown a2_out DEC VDDD VDDA VSS ls_down

* A3 AND THE ANALOG OUTPUT
xa3 o1 VCM AOUT g_store g_store_b g_sp2 g_sp2_b g_sp1 g_sp1_b g_hpos g_hpos_b
+ g_hneg g_hneg_b ib_a3 VDDA VSS a3_sh

* SHIFTERS
* Early shifters drive Sres and the A2 switches, late ones every bottom plate and the xy
* top gates, so that the hold is open before a top gate leaves SN floating. Szf switches
* only in reset and takes the early kind.
xls_res RES g_res g_res_b VDDD VDDA VSS ls_up
xls_zf ZF g_zf g_zf_b VDDD VDDA VSS ls_up
xls_hold HOLD g_hold g_hold_b VDDD VDDA VSS ls_up
xls_cc CC g_cc g_cc_b VDDD VDDA VSS ls_up
xls_clamp CLAMP g_clamp g_clamp_b VDDD VDDA VSS ls_up
xls_xt3 XT3 g_xt3 g_xt3_b VDDD VDDA VSS ls_up_late
xls_xt2 XT2 g_xt2 g_xt2_b VDDD VDDA VSS ls_up_late
xls_xt1 XT1 g_xt1 g_xt1_b VDDD VDDA VSS ls_up_late
xls_xt0 XT0 g_xt0 g_xt0_b VDDD VDDA VSS ls_up_late
xls_yt3 YT3 g_yt3 g_yt3_b VDDD VDDA VSS ls_up_late
xls_yt2 YT2 g_yt2 g_yt2_b VDDD VDDA VSS ls_up_late
xls_yt1 YT1 g_yt1 g_yt1_b VDDD VDDA VSS ls_up_late
xls_yt0 YT0 g_yt0 g_yt0_b VDDD VDDA VSS ls_up_late

* S/H SHIFTERS
* The store and P2's sample gate open early, then P1's gate (late), and the hold
* connection closes last, so that P2's charge is fixed before P1 leaves O1.
xls_store STORE g_store g_store_b VDDD VDDA VSS ls_up
xls_sp2 SP2 g_sp2 g_sp2_b VDDD VDDA VSS ls_up
xls_sp1 SP1 g_sp1 g_sp1_b VDDD VDDA VSS ls_up_late
xls_hpos HPOS g_hpos g_hpos_b VDDD VDDA VSS ls_up_late
xls_hneg HNEG g_hneg g_hneg_b VDDD VDDA VSS ls_up_late

* CHANGEOVER SHIFTERS
* One a bottom plate. Side A is closed while the input is high, side B while it is low,
* and B is the idle level, which the shifter also holds while VDDD is absent. Side A of
* a Cz element is its VSS gate, except for the half element, whose idle level is VSS.
xls_xi3 XI3 g_xi3 g_xi3_b g_xc3 g_xc3_b VDDD VDDA VSS ls_co
xls_xi2 XI2 g_xi2 g_xi2_b g_xc2 g_xc2_b VDDD VDDA VSS ls_co
xls_xi1 XI1 g_xi1 g_xi1_b g_xc1 g_xc1_b VDDD VDDA VSS ls_co
xls_xi0 XI0 g_xi0 g_xi0_b g_xc0 g_xc0_b VDDD VDDA VSS ls_co
xls_yo3 YO3 g_yo3 g_yo3_b g_yc3 g_yc3_b VDDD VDDA VSS ls_co
xls_yo2 YO2 g_yo2 g_yo2_b g_yc2 g_yc2_b VDDD VDDA VSS ls_co
xls_yo1 YO1 g_yo1 g_yo1_b g_yc1 g_yc1_b VDDD VDDA VSS ls_co
xls_yo0 YO0 g_yo0 g_yo0_b g_yc0 g_yc0_b VDDD VDDA VSS ls_co
xls_zm7 ZM7 g_zs7 g_zs7_b g_zr7 g_zr7_b VDDD VDDA VSS ls_co
xls_zm6 ZM6 g_zs6 g_zs6_b g_zr6 g_zr6_b VDDD VDDA VSS ls_co
xls_zm5 ZM5 g_zs5 g_zs5_b g_zr5 g_zr5_b VDDD VDDA VSS ls_co
xls_zm4 ZM4 g_zs4 g_zs4_b g_zr4 g_zr4_b VDDD VDDA VSS ls_co
xls_zm3 ZM3 g_zs3 g_zs3_b g_zr3 g_zr3_b VDDD VDDA VSS ls_co
xls_zm2 ZM2 g_zs2 g_zs2_b g_zr2 g_zr2_b VDDD VDDA VSS ls_co
xls_zm1 ZM1 g_zs1 g_zs1_b g_zr1 g_zr1_b VDDD VDDA VSS ls_co
xls_zm0 ZM0 g_zr0 g_zr0_b g_zs0 g_zs0_b VDDD VDDA VSS ls_co
xls_fo FO g_fo g_fo_b g_fc g_fc_b VDDD VDDA VSS ls_co

* wire load estimate, removed when drawn
cwo1 o1 VSS 200f
cwsn sn VSS 60f
cwa2 a2_out VSS 20f
.ends albite_core
