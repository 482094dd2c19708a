// Co-simulation wrapper of the sequencer for ngspice's d_cosim on Icarus.

`timescale 1ns / 1ps

// ngspice's Icarus shim carries one 32-bit word per port and drops the rest, so the
// outputs leave in two words. Ports keep their declared order in the shim.
module albite_ctrl_cosim (
    input  logic [12:0] in_vec,     // clk rst_n start x_sign x[3:0] y[3:0] dec
    output logic [12:0] out_high,   // z_sign z[6:0] store sample_p2 sample_p1 hold_pos hold_neg
    output logic [31:0] out_low     // done err res zf hold cc clamp xtop ytop xin yo1 zmove fo1
);

  albite_ctrl ctrl (
      .clk   (in_vec[12]),
      .rst_n (in_vec[11]),
      .start (in_vec[10]),
      .x_sign(in_vec[9]),
      .x     (in_vec[8:5]),
      .y     (in_vec[4:1]),
      .dec   (in_vec[0]),
      .z_sign(out_high[12]),
      .z     (out_high[11:5]),
      .done  (out_low[31]),
      .err   (out_low[30]),
      .res   (out_low[29]),
      .zf    (out_low[28]),
      .hold  (out_low[27]),
      .cc    (out_low[26]),
      .clamp (out_low[25]),
      .xtop  (out_low[24:21]),
      .ytop  (out_low[20:17]),
      .xin   (out_low[16:13]),
      .yo1   (out_low[12:9]),
      .zmove (out_low[8:1]),
      .fo1   (out_low[0]),
      .store    (out_high[4]),
      .sample_p2(out_high[3]),
      .sample_p1(out_high[2]),
      .hold_pos (out_high[1]),
      .hold_neg (out_high[0])
  );

endmodule
