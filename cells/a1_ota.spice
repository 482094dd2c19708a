.subckt a1_ota INN SN O1 VCM RES RES_B IB VDDA VSS

* BIAS
* IB is the 10 uA that the bias cell sinks; every current below is mirrored from it.
xbias_p IB IB VDDA VDDA sg13_hv_pmos w=20u l=0.5u ng=2                      ; 10 uA at 0.5 uA/um, the density of the fold sources
xbias_n_feed BIAS_N IB VDDA VDDA sg13_hv_pmos w=5u l=0.5u ng=1              ; 2.8 uA
xbias_n BIAS_N BIAS_N VSS VSS sg13_hv_nmos w=2u l=1u ng=1                   ; 1/38 of xtail

* wide-swing cascode biases
xcascode_n_feed CASCODE_N IB VDDA VDDA sg13_hv_pmos w=2.5u l=0.5u ng=1      ; 1.5 uA
xcascode_n_replica CASCODE_N CASCODE_N CASCODE_N_DROP VSS sg13_hv_nmos w=0.6u l=0.5u ng=1  ; current density of xcascode_n_mirror
xcascode_n_drop CASCODE_N_DROP CASCODE_N VSS VSS sg13_hv_nmos w=0.5u l=3.5u ng=1  ; triode, puts SINK_* near 0.3 V
xcascode_p_feed CASCODE_P BIAS_N VSS VSS sg13_hv_nmos w=1u l=1u ng=1        ; 2 uA
xcascode_p_replica CASCODE_P CASCODE_P CASCODE_P_DROP VDDA sg13_hv_pmos w=2.5u l=0.5u ng=1  ; current density of xcascode_p_mirror
xcascode_p_drop CASCODE_P_DROP CASCODE_P VDDA VDDA sg13_hv_pmos w=1.2u l=2u ng=1  ; triode, puts FOLD_* near VDDA - 0.3 V

* INPUT PAIR
* NMOS pair: at VCM = 1.5 V the tail keeps 0.7 V at VDDA = 3.0 V, and an hv NMOS reaches
* gm/Id 18 at 125 C with a fifth of the area of an hv PMOS, so SN and the fold nodes stay light.
xtail TAIL BIAS_N VSS VSS sg13_hv_nmos w=76u l=1u ng=8                      ; 92 uA
xinput_ref FOLD_MIRROR VCM TAIL VSS sg13_hv_nmos w=150u l=0.5u ng=10        ; gm 0.8 mS at ss 125 C for 60 MHz
xinput FOLD_OUTPUT INN TAIL VSS sg13_hv_nmos w=150u l=0.5u ng=10

* FOLDED CASCODE
xsource_mirror FOLD_MIRROR IB VDDA VDDA sg13_hv_pmos w=148u l=0.5u ng=14    ; 73 uA, Vdsat 0.17 V against 0.32 V across at ss 125 C
xsource_output FOLD_OUTPUT IB VDDA VDDA sg13_hv_pmos w=148u l=0.5u ng=14
xcascode_p_mirror MIRROR CASCODE_P FOLD_MIRROR VDDA sg13_hv_pmos w=50u l=0.5u ng=4  ; 27 uA near weak inversion, sets the fold pole
xcascode_p_output O1 BOOST_P FOLD_OUTPUT VDDA sg13_hv_pmos w=50u l=0.5u ng=4
xcascode_n_mirror MIRROR CASCODE_N SINK_MIRROR VSS sg13_hv_nmos w=12u l=0.5u ng=2
xcascode_n_output O1 BOOST_N SINK_OUTPUT VSS sg13_hv_nmos w=12u l=0.5u ng=2
xmirror_input SINK_MIRROR MIRROR VSS VSS sg13_hv_nmos w=12u l=0.5u ng=2     ; short for a fast mirror pole, the boost restores the gain
xmirror_output SINK_OUTPUT MIRROR VSS VSS sg13_hv_nmos w=12u l=0.5u ng=2

* Load O1 with 0.4 pF of its own. In ZERO and POLARITY Ca floats and O1 would otherwise carry
* only its wiring, which puts the reset loop near 100 MHz with too little phase margin.
xload O1 VSS cap_cmim w=16.3u l=16.3u

* TOP BOOST
* NMOS followers drop the fold nodes by one Vgs so that the boost pair keeps 0.8 V across at 3.0 V.
xshift_top_mirror_sink SHIFT_FOLD_MIRROR BIAS_N VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1  ; 0.8 uA
xshift_top_output_sink SHIFT_FOLD_OUTPUT BIAS_N VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1
xshift_top_mirror VDDA FOLD_MIRROR SHIFT_FOLD_MIRROR VSS sg13_hv_nmos w=4u l=0.5u ng=1
xshift_top_output VDDA FOLD_OUTPUT SHIFT_FOLD_OUTPUT VSS sg13_hv_nmos w=4u l=0.5u ng=1
xtop_tail TOP_TAIL BIAS_N VSS VSS sg13_hv_nmos w=0.8u l=1u ng=1             ; 1.5 uA
xtop_mirror TOP_DIODE SHIFT_FOLD_MIRROR TOP_TAIL VSS sg13_hv_nmos w=4u l=1u ng=1
xtop_output BOOST_P SHIFT_FOLD_OUTPUT TOP_TAIL VSS sg13_hv_nmos w=4u l=1u ng=1
xtop_diode TOP_DIODE TOP_DIODE VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1
xtop_load BOOST_P TOP_DIODE VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1
xtop_cap BOOST_P VDDA cap_cmim w=8u l=8u                                    ; boost loop near 12 MHz, well under the fold pole

* BOTTOM BOOST
* PMOS followers with their body at VDDA lift the sink nodes by about 1.2 V into the range of an NMOS pair.
xshift_bottom_mirror_source SHIFT_SINK_MIRROR IB VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1  ; 1.2 uA
xshift_bottom_output_source SHIFT_SINK_OUTPUT IB VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1
xshift_bottom_mirror VSS SINK_MIRROR SHIFT_SINK_MIRROR VDDA sg13_hv_pmos w=4u l=0.5u ng=1
xshift_bottom_output VSS SINK_OUTPUT SHIFT_SINK_OUTPUT VDDA sg13_hv_pmos w=4u l=0.5u ng=1
xbottom_tail BOTTOM_TAIL BIAS_N VSS VSS sg13_hv_nmos w=0.8u l=1u ng=1       ; 1.4 uA
xbottom_mirror BOTTOM_DIODE SHIFT_SINK_MIRROR BOTTOM_TAIL VSS sg13_hv_nmos w=4u l=1u ng=1
xbottom_output BOOST_N SHIFT_SINK_OUTPUT BOTTOM_TAIL VSS sg13_hv_nmos w=4u l=1u ng=1
xbottom_diode BOTTOM_DIODE BOTTOM_DIODE VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1
xbottom_load BOOST_N BOTTOM_DIODE VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1
xbottom_cap BOOST_N VSS cap_cmim w=8u l=8u                                  ; boost loop near 35 MHz, far under the SINK_OUTPUT pole

* RESET SWITCH
* The channel charge of the N and P halves cancels at VCM, and the half-size dummies on SN,
* driven by the opposite phase, take back what is left.
xreset_n O1 RES SN VSS sg13_hv_nmos w=2u l=0.45u ng=1                       ; 2.4 kohm with xreset_p at ss 125 C, 3.0 V
xreset_p O1 RES_B SN VDDA sg13_hv_pmos w=4.5u l=0.4u ng=1                   ; balances the N channel charge at 1.5 V
xdummy_n SN RES_B SN VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdummy_p SN RES SN VDDA sg13_hv_pmos w=2.25u l=0.4u ng=1

.ends
