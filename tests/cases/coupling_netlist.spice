* capacitance-only extraction, written for the coupling tests
.subckt xy_array SN VIN VCM O1 VDDA VSS
X0 xtop0 xbot0 cap_cmim w=21.6u l=21.6u
X1 xtop1 xbot1 cap_cmim w=21.6u l=21.6u
C0 SN xbot1 120a
C1 xbot0 xtop0 0.25f
C2 xtop1 VSS 3.5f
C3 xtop1
+ xbot0 40e-18
C4 VIN SN 1.5e-17
C5 SN xtop1 2f
.ends
