.subckt a2_cmp O1 VCM OUT HOLD HOLD_B CC CC_B CLAMP CLAMP_B IB VDDA VSS

* BIAS
XMB IB IB VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2                 ; 10 uA reference, long L for mirror accuracy

* FIRST STAGE
XM5 TAIL IB VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2               ; 10 uA tail, 1:1 with the reference
XM1 MIR INN TAIL TAIL sg13_hv_pmos w=8u l=1u ng=2               ; PMOS pair leaves the tail 0.6 V at 1.5 V in, 3.0 V, ss cold
XM2 X INP TAIL TAIL sg13_hv_pmos w=8u l=1u ng=2                 ; gate load about 4% of Ca
XM3 MIR MIR VSS VSS sg13_hv_nmos w=2u l=2u ng=1                 ; long L for first-stage gain
XM4 X MIR VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* SECOND STAGE
XM7 OUT IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=5               ; 25 uA, 2.5 x the reference
XM6 OUT X VSS VSS sg13_hv_nmos w=20u l=0.5u ng=4                ; short and wide for gm, sets p2 with the hold load

* MILLER CAPACITOR AND SC
XCC X MILLER cap_cmim w=20u l=20u                               ; 0.6 pF, 10 MHz follower at typical
XSCN MILLER CC OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1           ; about 2.6 kohm, also the nulling resistor
XSCP MILLER CC_B OUT VDDA sg13_hv_pmos w=2u l=0.4u ng=1

* HOLD PAIR
XCA INN O1 cap_cmim w=25.8u l=25.8u                             ; 1 pF, top plate on the held node
XCB INP VCM cap_cmim w=25.8u l=25.8u
XSFN OUT HOLD INN VSS sg13_hv_nmos w=1u l=0.45u ng=1            ; about 2.7 kohm against 1 pF, set by phase margin
XSFP OUT HOLD_B INN VDDA sg13_hv_pmos w=1.6u l=0.4u ng=1
XSBN VCM HOLD INP VSS sg13_hv_nmos w=1u l=0.45u ng=1            ; copy of Sf so the injection is common mode
XSBP VCM HOLD_B INP VDDA sg13_hv_pmos w=1.6u l=0.4u ng=1

* OUTPUT CLAMP
* Sk ties OUT to X, so the second stage becomes a diode near its trip point
* and every decision starts from there. INN and INP are never touched.
XSKN X CLAMP OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSKP X CLAMP_B OUT VDDA sg13_hv_pmos w=1u l=0.4u ng=1
.ends
