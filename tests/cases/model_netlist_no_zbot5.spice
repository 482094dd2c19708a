* xy_array, extracted by Magic
.subckt xy_array SN VIN VCM O1 XT0 XT0_B XI0 XI0_B VDDA VSS
X0 xtop0 xbot0 cap_cmim l=21.6u w=21.6u
X1 xtop1 xbot1 cap_cmim l=21.6u w=21.6u
X2 xtop1 xbot1 cap_cmim l=21.6u w=21.6u
X3 xtop2 xbot2 cap_cmim l=21.6u w=21.6u
X4 xtop3 xbot3 cap_cmim l=21.6u w=21.6u
X5 ytop0 ybot0 cap_cmim l=21.6u w=21.6u
X6 ytop1 ybot1 cap_cmim l=21.6u w=21.6u
X7 ytop2 ybot2 cap_cmim l=21.6u w=21.6u
X8 ytop3 ybot3 cap_cmim l=21.6u w=21.6u
X9 VSS VSS cap_cmim l=21.6u w=21.6u
X10 xtop0 XT0 SN VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u
C0 xbot0 xtop0 3f
C1 SN xbot3 1e-15
C2 SN VSS 10f
C3 xtop0 VSS 37f
C4 xtop0 ytop1 2f
C5 SN O1 0.5f
C6 O1 ybot0 3f
C7 ybot2 ytop2
+ 2.5f
C8 SN XT0 0.2f
.ends xy_array

* zf_array, extracted by Magic
.subckt zf_array SN O1 VCM VREF ZF ZF_B VDDA VSS
X0 zft fbot cap_cmim l=4.08u w=4.08u
X1 fbot zft cap_cmim l=4.08u w=4.08u
X2 zft zbot0 cap_cmim l=2.89u w=2.89u
X3 zft zbot1 cap_cmim l=4.08u w=4.08u
X4 zft zbot2 cap_cmim l=4.08u w=4.08u
X5 zft zbot3 cap_cmim l=4.08u w=4.08u
X6 zft zbot4 cap_cmim l=4.08u w=4.08u
X8 zft zbot6 cap_cmim l=4.08u w=4.08u
X9 zft zbot7 cap_cmim l=4.08u w=4.08u
X10 zft ZF SN VSS sg13_hv_nmos w=3u l=0.45u
C0 zbot0 zft 0.3f
C1 SN zft 0.5f
C2 zft VSS 48f
C3 O1 zft 10a
C4 SN VSS 0.7f
.ends zf_array
