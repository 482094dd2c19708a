// Reset test of the sequencer: every output bit must be known once RST_N has been low.

`timescale 1ns / 1ps

module albite_ctrl_reset_tb;

  localparam int OUTPUTS = 45;

  // The words and the decision stay unknown throughout, as they can be at power-up.
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       x_sign, dec;
  logic [3:0] x, y;
  logic       z_sign, done, err;
  logic [6:0] z;
  logic       res, zf, hold, cc, clamp, fo1;
  logic [3:0] xtop, ytop, xin, yo1;
  logic [7:0] zmove;
  logic       store, sample_p2, sample_p1, hold_pos, hold_neg;

  albite_ctrl dut (.*);

  always #500 clk = ~clk;

  logic [OUTPUTS-1:0] outputs, unknown = '0;
  assign outputs = {z_sign, z, done, err, res, zf, hold, cc, clamp, xtop, ytop, xin, yo1, zmove,
                    fo1, store, sample_p2, sample_p1, hold_pos, hold_neg};

  function automatic string bit_name(input int i);
    if (i == 44) return "z_sign";
    if (i >= 37) return $sformatf("z[%0d]", i - 37);
    if (i == 36) return "done";
    if (i == 35) return "err";
    if (i == 34) return "res";
    if (i == 33) return "zf";
    if (i == 32) return "hold";
    if (i == 31) return "cc";
    if (i == 30) return "clamp";
    if (i >= 26) return $sformatf("xtop[%0d]", i - 26);
    if (i >= 22) return $sformatf("ytop[%0d]", i - 22);
    if (i >= 18) return $sformatf("xin[%0d]", i - 18);
    if (i >= 14) return $sformatf("yo1[%0d]", i - 14);
    if (i >= 6) return $sformatf("zmove[%0d]", i - 6);
    if (i == 5) return "fo1";
    if (i == 4) return "store";
    if (i == 3) return "sample_p2";
    if (i == 2) return "sample_p1";
    if (i == 1) return "hold_pos";
    return "hold_neg";
  endfunction

  // Each output bit counts once, the first time it is seen unknown.
  task automatic sample(input string when);
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("FAIL %s unknown %s", bit_name(i), when);
      end
  endtask

  initial begin
    int count;

    // asserted before the first clock edge, then held over two clocks
    #200 rst_n = 1'b0;
    #1 sample("with RST_N low before any clock edge");
    repeat (2) begin
      @(posedge clk) #1 sample("with RST_N low, CLK high");
      @(negedge clk) #1 sample("with RST_N low, CLK low");
    end

    // released in the middle of the low half, START low
    #250 rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk) #1 sample("in IDLE after the release, CLK high");
      @(negedge clk) #1 sample("in IDLE after the release, CLK low");
    end

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
