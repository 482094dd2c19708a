.subckt albite_logic CLK RST_N START X_SIGN X3 X2 X1 X0 Y3 Y2 Y1 Y0
+ DEC Z_SIGN Z6 Z5 Z4 Z3 Z2 Z1 Z0 DONE ERR RES
+ ZF HOLD CC CLAMP XT3 XT2 XT1 XT0 YT3 YT2 YT1 YT0
+ XI3 XI2 XI1 XI0 XC3 XC2 XC1 XC0 YC3 YC2 YC1 YC0
+ YO3 YO2 YO1 YO0 ZR7 ZR6 ZR5 ZR4 ZR3 ZR2 ZR1 ZR0
+ ZS7 ZS6 ZS5 ZS4 ZS3 ZS2 ZS1 ZS0 FC FO

* The sequencer runs in Icarus through d_cosim. The deck defines the model
* albite_ctrl_model, because only the deck knows where the build lies.
ain [CLK RST_N START X_SIGN X3 X2 X1 X0 Y3 Y2 Y1 Y0 DEC]
+ [d_clk d_rst_n d_start d_x_sign d_x3 d_x2 d_x1 d_x0 d_y3 d_y2 d_y1 d_y0 d_dec] albite_in_bridge

actrl [d_clk d_rst_n d_start d_x_sign d_x3 d_x2 d_x1 d_x0 d_y3 d_y2 d_y1 d_y0 d_dec]
+ [d_z_sign d_z6 d_z5 d_z4 d_z3 d_z2 d_z1 d_z0 d_done d_err d_res d_zf
+ d_hold d_cc d_clamp d_xt3 d_xt2 d_xt1 d_xt0 d_yt3 d_yt2 d_yt1 d_yt0 d_xi3
+ d_xi2 d_xi1 d_xi0 d_xc3 d_xc2 d_xc1 d_xc0 d_yc3 d_yc2 d_yc1 d_yc0 d_yo3
+ d_yo2 d_yo1 d_yo0 d_zr7 d_zr6 d_zr5 d_zr4 d_zr3 d_zr2 d_zr1 d_zr0 d_zs7
+ d_zs6 d_zs5 d_zs4 d_zs3 d_zs2 d_zs1 d_zs0 d_fc d_fo] albite_ctrl_model

aout [d_z_sign d_z6 d_z5 d_z4 d_z3 d_z2 d_z1 d_z0 d_done d_err d_res d_zf
+ d_hold d_cc d_clamp d_xt3 d_xt2 d_xt1 d_xt0 d_yt3 d_yt2 d_yt1 d_yt0 d_xi3
+ d_xi2 d_xi1 d_xi0 d_xc3 d_xc2 d_xc1 d_xc0 d_yc3 d_yc2 d_yc1 d_yc0 d_yo3
+ d_yo2 d_yo1 d_yo0 d_zr7 d_zr6 d_zr5 d_zr4 d_zr3 d_zr2 d_zr1 d_zr0 d_zs7
+ d_zs6 d_zs5 d_zs4 d_zs3 d_zs2 d_zs1 d_zs0 d_fc d_fo]
+ [Z_SIGN Z6 Z5 Z4 Z3 Z2 Z1 Z0 DONE ERR B_RES B_ZF
+ B_HOLD B_CC B_CLAMP B_XT3 B_XT2 B_XT1 B_XT0 B_YT3 B_YT2 B_YT1 B_YT0 B_XI3
+ B_XI2 B_XI1 B_XI0 B_XC3 B_XC2 B_XC1 B_XC0 B_YC3 B_YC2 B_YC1 B_YC0 B_YO3
+ B_YO2 B_YO1 B_YO0 B_ZR7 B_ZR6 B_ZR5 B_ZR4 B_ZR3 B_ZR2 B_ZR1 B_ZR0 B_ZS7
+ B_ZS6 B_ZS5 B_ZS4 B_ZS3 B_ZS2 B_ZS1 B_ZS0 B_FC B_FO] albite_out_bridge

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
rdrive_xc3 B_XC3 XC3 1.4k
rdrive_xc2 B_XC2 XC2 1.4k
rdrive_xc1 B_XC1 XC1 1.4k
rdrive_xc0 B_XC0 XC0 1.4k
rdrive_yc3 B_YC3 YC3 1.4k
rdrive_yc2 B_YC2 YC2 1.4k
rdrive_yc1 B_YC1 YC1 1.4k
rdrive_yc0 B_YC0 YC0 1.4k
rdrive_yo3 B_YO3 YO3 1.4k
rdrive_yo2 B_YO2 YO2 1.4k
rdrive_yo1 B_YO1 YO1 1.4k
rdrive_yo0 B_YO0 YO0 1.4k
rdrive_zr7 B_ZR7 ZR7 1.4k
rdrive_zr6 B_ZR6 ZR6 1.4k
rdrive_zr5 B_ZR5 ZR5 1.4k
rdrive_zr4 B_ZR4 ZR4 1.4k
rdrive_zr3 B_ZR3 ZR3 1.4k
rdrive_zr2 B_ZR2 ZR2 1.4k
rdrive_zr1 B_ZR1 ZR1 1.4k
rdrive_zr0 B_ZR0 ZR0 1.4k
rdrive_zs7 B_ZS7 ZS7 1.4k
rdrive_zs6 B_ZS6 ZS6 1.4k
rdrive_zs5 B_ZS5 ZS5 1.4k
rdrive_zs4 B_ZS4 ZS4 1.4k
rdrive_zs3 B_ZS3 ZS3 1.4k
rdrive_zs2 B_ZS2 ZS2 1.4k
rdrive_zs1 B_ZS1 ZS1 1.4k
rdrive_zs0 B_ZS0 ZS0 1.4k
rdrive_fc B_FC FC 1.4k
rdrive_fo B_FO FO 1.4k

* One threshold, so that no input passes through the unknown state on an edge: Icarus
* takes 0 to x and x to 1 as two rising edges, and the sequencer would step twice.
.model albite_in_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model albite_out_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.ends albite_logic
