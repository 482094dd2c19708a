.subckt a3_sh O1 VCM AOUT STORE STORE_B SP2 SP2_B SP1 SP1_B HPOS HPOS_B HNEG HNEG_B IB VDDA VSS

* BIAS
xreference IB IB VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2               ; 10 uA from the bias cell

* FIRST STAGE
* The pair is degenerated, so Cc stays at 1 pF for a 3.0 to 5.3 MHz loop and the tail
* slews it at 10 V/us. The output stage, not the first, then limits a full-scale step.
xtail tail IB VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2                   ; 10 uA
xdegenerate_n tail source_n VDDA rppd w=0.5u l=23u                    ; about 12 kohm
xdegenerate_p tail source_p VDDA rppd w=0.5u l=23u
xinput_n mirror inn source_n tail sg13_hv_pmos w=8u l=1u ng=2
xinput_p first inp source_p tail sg13_hv_pmos w=8u l=1u ng=2
xmirror mirror mirror VSS VSS sg13_hv_nmos w=8u l=8u ng=1             ; long for gain, wide to keep FIRST in saturation
xmirror_out first mirror VSS VSS sg13_hv_nmos w=8u l=8u ng=1

* SECOND STAGE
xsource AOUT IB VDDA VDDA sg13_hv_pmos w=28u l=2u ng=7                ; 35 uA, 10 uA into the load leaves 25 uA for 10 pF
xsink AOUT first VSS VSS sg13_hv_nmos w=64u l=1u ng=8                 ; gm 0.5 mS at ss 125 C against the 100 kohm load

* COMPENSATION
xmiller first miller cap_cmim w=25.8u l=25.8u                         ; 1 pF
xnull miller AOUT VSS rppd w=0.5u l=65u                               ; about 33 kohm, zero near 5 MHz to offset the INN gate's lag in the store

* STORE PAIR
xstore_inn inn island cap_cmim w=25.8u l=25.8u                        ; 1 pF, top plate on the input
xstore_inp inp VCM cap_cmim w=25.8u l=25.8u
xgate_inn_n AOUT STORE inn VSS sg13_hv_nmos w=1u l=0.45u ng=1          ; same gates on both inputs, so their charge is common mode
xgate_inn_p AOUT STORE_B inn VDDA sg13_hv_pmos w=1.6u l=0.4u ng=1
xgate_inp_n VCM STORE inp VSS sg13_hv_nmos w=1u l=0.45u ng=1
xgate_inp_p VCM STORE_B inp VDDA sg13_hv_pmos w=1.6u l=0.4u ng=1
xgate_island_n VCM STORE island VSS sg13_hv_nmos w=1u l=0.45u ng=1
xgate_island_p VCM STORE_B island VDDA sg13_hv_pmos w=1.6u l=0.4u ng=1

* HOLD CAPACITOR
* The extracted Cp1 is about 15 fF: 2.1 fF on the three P1 gates, 4.9 fF that Magic puts
* from Ch's top plate to the substrate whatever shields it, and 8 fF of wiring. That is
* 0.27% of Ch, and a larger Ch would no longer settle through SP1 within the half clock
* at ss 125 C. The balance MIM returns the same charge to the island in the inverter
* connection instead, and the follower shorts it.
xhold p1 p2 cap_cmim w=60.5u l=60.5u                                  ; 5.5 pF, top plate on P1
xbalance island p2 cap_cmim w=2.8u l=2.8u                             ; 12 fF

* SAMPLE GATES
xsample_p1_n O1 SP1 p1 VSS sg13_hv_nmos w=1u l=0.45u ng=1             ; 8 kohm at 2.5 V, ss 125 C
xsample_p1_p O1 SP1_B p1 VDDA sg13_hv_pmos w=1.6u l=0.4u ng=1
xsample_p2_n VCM SP2 p2 VSS sg13_hv_nmos w=4u l=0.45u ng=1             ; 1.5 kohm, P2 moves by up to a volt
xsample_p2_p VCM SP2_B p2 VDDA sg13_hv_pmos w=6u l=0.4u ng=1

* FOLLOWER CONNECTION
xpositive_p1_n AOUT HPOS p1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1       ; inside the loop, so its resistance hardly matters
xpositive_p1_p AOUT HPOS_B p1 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1
xpositive_p2_n island HPOS p2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpositive_p2_p island HPOS_B p2 VDDA sg13_hv_pmos w=1.6u l=0.4u ng=1

* INVERTER CONNECTION
xnegative_p1_n island HNEG p1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnegative_p1_p island HNEG_B p1 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1
xnegative_p2_n AOUT HNEG p2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xnegative_p2_p AOUT HNEG_B p2 VDDA sg13_hv_pmos w=1.6u l=0.4u ng=1

.ends
