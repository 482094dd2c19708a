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
+ [Z_SIGN Z6 Z5 Z4 Z3 Z2 Z1 Z0 DONE ERR RES ZF
+ HOLD CC CLAMP XT3 XT2 XT1 XT0 YT3 YT2 YT1 YT0 XI3
+ XI2 XI1 XI0 XC3 XC2 XC1 XC0 YC3 YC2 YC1 YC0 YO3
+ YO2 YO1 YO0 ZR7 ZR6 ZR5 ZR4 ZR3 ZR2 ZR1 ZR0 ZS7
+ ZS6 ZS5 ZS4 ZS3 ZS2 ZS1 ZS0 FC FO] albite_out_bridge

* One threshold, so that no input passes through the unknown state on an edge: Icarus
* takes 0 to x and x to 1 as two rising edges, and the sequencer would step twice.
.model albite_in_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model albite_out_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.ends albite_logic
