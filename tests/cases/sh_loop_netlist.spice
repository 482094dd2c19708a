* a3_sh reduced to its feedback taps and a few bystanders, extracted-style
.subckt a3_sh O1 VCM AOUT STORE STORE_B SP2 SP2_B SP1 SP1_B HPOS HPOS_B HNEG HNEG_B
+ IB VDDA VSS
X0 AOUT STORE inn VSS sg13_hv_nmos w=1u l=0.45u
X1 inn STORE_B AOUT VDDA sg13_hv_pmos w=1.6u l=0.4u
X2 AOUT HPOS p1 VSS sg13_hv_nmos w=0.3u l=0.45u
X3 p1 HPOS_B AOUT VDDA sg13_hv_pmos w=0.5u l=0.4u
X4 AOUT HNEG p2 VSS sg13_hv_nmos w=1u l=0.45u
X5 AOUT HNEG_B p2 VDDA sg13_hv_pmos w=1.6u l=0.4u
X6 AOUT first VSS VSS sg13_hv_nmos w=8u l=1u
X7 island HNEG p1 VSS sg13_hv_nmos w=0.3u l=0.45u
X8 AOUT IB VDDA VDDA sg13_hv_pmos w=4u l=2u
X9 miller AOUT VSS rppd w=0.5u l=65u
C0 AOUT VSS 20f
C1 AOUT HNEG 0.5f
.ends
