// Reset test of the sequencer: every output bit must be known once RST_N has been low.

`timescale 1ns / 1ps

module albite_ctrl_reset_tb;

  localparam int OUTPUTS = 40;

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

  albite_ctrl dut (.*);

  always #500 clk = ~clk;

  logic [OUTPUTS-1:0] outputs, unknown = '0;
  assign outputs = {z_sign, z, done, err, res, zf, hold, cc, clamp, xtop, ytop, xin, yo1, zmove,
                    fo1};

  function automatic string bit_name(input int i);
    if (i == 39) return "z_sign";
    if (i >= 32) return $sformatf("z[%0d]", i - 32);
    if (i == 31) return "done";
    if (i == 30) return "err";
    if (i == 29) return "res";
    if (i == 28) return "zf";
    if (i == 27) return "hold";
    if (i == 26) return "cc";
    if (i == 25) return "clamp";
    if (i >= 21) return $sformatf("xtop[%0d]", i - 21);
    if (i >= 17) return $sformatf("ytop[%0d]", i - 17);
    if (i >= 13) return $sformatf("xin[%0d]", i - 13);
    if (i >= 9) return $sformatf("yo1[%0d]", i - 9);
    if (i >= 1) return $sformatf("zmove[%0d]", i - 1);
    return "fo1";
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
