.subckt albite_logic CLK RST_N START X_SIGN X3 X2 X1 X0 Y3 Y2 Y1 Y0
+ DEC Z_SIGN Z6 Z5 Z4 Z3 Z2 Z1 Z0 DONE ERR RES
+ ZF HOLD CC CLAMP XT3 XT2 XT1 XT0 YT3 YT2 YT1 YT0
+ XI3 XI2 XI1 XI0 YO3 YO2 YO1 YO0 ZM7 ZM6 ZM5 ZM4
+ ZM3 ZM2 ZM1 ZM0 FO STORE SP2 SP1 HPOS HNEG

* The sequencer runs in Icarus through d_cosim. The deck defines the model
* albite_ctrl_model, because only the deck knows where the build lies.
ain [CLK RST_N START X_SIGN X3 X2 X1 X0 Y3 Y2 Y1 Y0 DEC]
+ [d_clk d_rst_n d_start d_x_sign d_x3 d_x2 d_x1 d_x0 d_y3 d_y2 d_y1 d_y0 d_dec] albite_in_bridge

actrl [d_clk d_rst_n d_start d_x_sign d_x3 d_x2 d_x1 d_x0 d_y3 d_y2 d_y1 d_y0 d_dec]
+ [d_z_sign d_z6 d_z5 d_z4 d_z3 d_z2 d_z1 d_z0 d_store d_sp2 d_sp1 d_hpos d_hneg
+ d_done d_err d_res d_zf d_hold d_cc d_clamp d_xt3 d_xt2 d_xt1 d_xt0 d_yt3 d_yt2 d_yt1 d_yt0 d_xi3
+ d_xi2 d_xi1 d_xi0 d_yo3 d_yo2 d_yo1 d_yo0 d_zm7 d_zm6 d_zm5 d_zm4 d_zm3
+ d_zm2 d_zm1 d_zm0 d_fo] albite_ctrl_model

aout [d_z_sign d_z6 d_z5 d_z4 d_z3 d_z2 d_z1 d_z0 d_store d_sp2 d_sp1 d_hpos d_hneg
+ d_done d_err d_res d_zf d_hold d_cc d_clamp d_xt3 d_xt2 d_xt1 d_xt0 d_yt3 d_yt2 d_yt1 d_yt0 d_xi3
+ d_xi2 d_xi1 d_xi0 d_yo3 d_yo2 d_yo1 d_yo0 d_zm7 d_zm6 d_zm5 d_zm4 d_zm3
+ d_zm2 d_zm1 d_zm0 d_fo]
+ [Z_SIGN Z6 Z5 Z4 Z3 Z2 Z1 Z0 B_STORE B_SP2 B_SP1 B_HPOS B_HNEG
+ DONE ERR B_RES B_ZF
+ B_HOLD B_CC B_CLAMP B_XT3 B_XT2 B_XT1 B_XT0 B_YT3 B_YT2 B_YT1 B_YT0 B_XI3
+ B_XI2 B_XI1 B_XI0 B_YO3 B_YO2 B_YO1 B_YO0 B_ZM7 B_ZM6 B_ZM5 B_ZM4 B_ZM3
+ B_ZM2 B_ZM1 B_ZM0 B_FO] albite_out_bridge

* OUTPUT DRIVE
* Each switch drive leaves the sequencer through a buffer cell, which the bridges stand
* for with the output resistance of sg13g2_buf_2 at the slow corner (ss, 125 C, 1.08 V:
* 1.37 kohm pulling up, 0.87 kohm pulling down). ls_up's common-gate input sinks its
* current through this resistance. The ls_up bench drives its shifters through the cell itself.
rdrive_res B_RES RES 1.4k
rdrive_zf B_ZF ZF 1.4k
rdrive_hold B_HOLD HOLD 1.4k
rdrive_cc B_CC CC 1.4k
rdrive_clamp B_CLAMP CLAMP 1.4k
rdrive_xt3 B_XT3 XT3 1.4k
rdrive_xt2 B_XT2 XT2 1.4k
rdrive_xt1 B_XT1 XT1 1.4k
rdrive_xt0 B_XT0 XT0 1.4k
rdrive_yt3 B_YT3 YT3 1.4k
rdrive_yt2 B_YT2 YT2 1.4k
rdrive_yt1 B_YT1 YT1 1.4k
rdrive_yt0 B_YT0 YT0 1.4k
rdrive_xi3 B_XI3 XI3 1.4k
rdrive_xi2 B_XI2 XI2 1.4k
rdrive_xi1 B_XI1 XI1 1.4k
rdrive_xi0 B_XI0 XI0 1.4k
rdrive_yo3 B_YO3 YO3 1.4k
rdrive_yo2 B_YO2 YO2 1.4k
rdrive_yo1 B_YO1 YO1 1.4k
rdrive_yo0 B_YO0 YO0 1.4k
rdrive_zm7 B_ZM7 ZM7 1.4k
rdrive_zm6 B_ZM6 ZM6 1.4k
rdrive_zm5 B_ZM5 ZM5 1.4k
rdrive_zm4 B_ZM4 ZM4 1.4k
rdrive_zm3 B_ZM3 ZM3 1.4k
rdrive_zm2 B_ZM2 ZM2 1.4k
rdrive_zm1 B_ZM1 ZM1 1.4k
rdrive_zm0 B_ZM0 ZM0 1.4k
rdrive_fo B_FO FO 1.4k
rdrive_store B_STORE STORE 1.4k
rdrive_sp2 B_SP2 SP2 1.4k
rdrive_sp1 B_SP1 SP1 1.4k
rdrive_hpos B_HPOS HPOS 1.4k
rdrive_hneg B_HNEG HNEG 1.4k

* One threshold, so that no input passes through the unknown state on an edge: Icarus
* takes 0 to x and x to 1 as two rising edges, and the sequencer would step twice.
.model albite_in_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model albite_out_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.ends albite_logic
