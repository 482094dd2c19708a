// Co-simulation wrapper of the sequencer for ngspice's d_cosim on Icarus.

`timescale 1ns / 1ps

// ngspice's Icarus shim carries one 32-bit word per port and drops the rest, so the
// outputs leave in two words. Ports keep their declared order in the shim.
module albite_ctrl_cosim (
    input  logic [12:0] in_vec,     // clk rst_n start x_sign x[3:0] y[3:0] dec
    output logic [24:0] out_high,   // z_sign z[6:0] done err res zf hold cc clamp xtop ytop xin[3:2]
    output logic [31:0] out_low     // xin[1:0] xcm ycm yo1 zref zss fcm fo1
);

  logic [46:0] drives;

  albite_ctrl ctrl (
      .clk   (in_vec[12]),
      .rst_n (in_vec[11]),
      .start (in_vec[10]),
      .x_sign(in_vec[9]),
      .x     (in_vec[8:5]),
      .y     (in_vec[4:1]),
      .dec   (in_vec[0]),
      .z_sign(out_high[24]),
      .z     (out_high[23:17]),
      .done  (out_high[16]),
      .err   (out_high[15]),
      .res   (drives[46]),
      .zf    (drives[45]),
      .hold  (drives[44]),
      .cc    (drives[43]),
      .clamp (drives[42]),
      .xtop  (drives[41:38]),
      .ytop  (drives[37:34]),
      .xin   (drives[33:30]),
      .xcm   (drives[29:26]),
      .ycm   (drives[25:22]),
      .yo1   (drives[21:18]),
      .zref  (drives[17:10]),
      .zss   (drives[9:2]),
      .fcm   (drives[1]),
      .fo1   (drives[0])
  );

  assign out_high[14:0] = drives[46:32];
  assign out_low = drives[31:0];

endmodule
