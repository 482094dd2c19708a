// Self-checking testbench of the sequencer around an ideal charge-balance stand-in.

`timescale 1ns / 1ps

module albite_ctrl_tb;

  localparam real VCM = 1.5;
  localparam real VREF = 1.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       x_sign = 1'b0;
  logic [3:0] x = 4'd0;
  logic [3:0] y = 4'd1;
  logic       dec;
  logic       z_sign, done, err;
  logic [6:0] z;
  logic       res, zf, hold, cc, clamp, fcm, fo1;
  logic [3:0] xtop, ytop, xin, xcm, ycm, yo1;
  logic [7:0] zref, zss;

  albite_ctrl dut (.*);

  always #500 clk = ~clk;

  // IDEAL CHARGE BALANCE
  // O1 follows charge conservation on SN from the moment Sres opens. Vx is kept when
  // the hold opens, and the decision compares it with O1. The reset and the bottom
  // plates act later than the hold, as the early and late shifters make them.
  logic       res_late;
  logic [3:0] xin_late, xcm_late, yo1_late, xtop_late;
  logic [7:0] zref_late, zss_late;
  logic       fo1_late;
  assign #4  res_late  = res;
  assign #8  xin_late  = xin;
  assign #8  xcm_late  = xcm;
  assign #8  yo1_late  = yo1;
  assign #8  xtop_late = xtop;
  assign #8  zref_late = zref;
  assign #8  zss_late  = zss;
  assign #8  fo1_late  = fo1;

  real vin = VCM;
  real o1, vx_held;
  real x_bottom_ref[4], z_bottom_ref[8];
  real weight_z[8] = '{0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0};
  int  failures = 0;
  int  unknowns = 0;

  function automatic real x_bottom(int i);
    if (xin_late[i] && !xcm_late[i]) return vin;
    if (xcm_late[i] && !xin_late[i]) return VCM;
    return -100.0;  // shorted or floating bottom shows as a wild O1
  endfunction

  function automatic real z_bottom(int i);
    if (zref_late[i] && !zss_late[i]) return VREF;
    if (zss_late[i] && !zref_late[i]) return 0.0;
    return -100.0;
  endfunction

  always @(negedge res_late) begin
    for (int i = 0; i < 4; i++) x_bottom_ref[i] = x_bottom(i);
    for (int i = 0; i < 8; i++) z_bottom_ref[i] = z_bottom(i);
  end

  always @(res_late, yo1_late, fo1_late, xin_late, xcm_late, zref_late, zss_late, xtop_late, vin) begin
    real sum;
    sum = 0.0;
    if (res_late) begin
      o1 = VCM;
    end else if (yo1_late != 4'd0) begin
      for (int i = 0; i < 4; i++)
        if (xtop_late[i]) sum += (1 << i) * (x_bottom(i) - x_bottom_ref[i]);
      o1 = VCM - sum / real'(dut.y_word);
    end else if (fo1_late) begin
      for (int i = 0; i < 8; i++) sum += weight_z[i] * (z_bottom(i) - z_bottom_ref[i]);
      o1 = VCM - sum / 128.0;
    end else begin
      o1 = VCM;
    end
  end

  always @(negedge hold) vx_held = o1;
  assign dec = vx_held > o1;

  // CHECKS
  // Sc may only open at the clamp release, at least half a clock after the hold opened.
  realtime hold_opened = 0;
  always @(negedge hold) hold_opened = $realtime;
  always @(negedge cc) begin
    if (hold || clamp || $realtime - hold_opened < 400.0) begin
      failures++;
      $display("FAIL Sc opened at %0t, hold %b, clamp %b, %0.1f ns after the hold", $time,
               hold, clamp, $realtime - hold_opened);
    end
  end

  task automatic convert(input logic s, input int xm, input int ym, input real vdiff,
                         input int expected);
    int got;
    x_sign = s;
    x = xm[3:0];
    y = ym[3:0];
    vin = VCM + vdiff;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    x = 4'd0;  // changes after START must not matter
    y = 4'd0;
    @(posedge done);
    #1;
    got = z_sign ? -int'(z) : int'(z);
    if (got != expected || err) begin
      failures++;
      $display("FAIL x=%0s%0d y=%0d vin-vcm=%f: z=%0d expected %0d err=%b",
               s ? "-" : "+", xm, ym, vdiff, got, expected, err);
    end
  endtask

  function automatic int ideal(logic s, int xm, int ym, real vdiff);
    real v;
    int  c;
    v = 128.0 * xm * vdiff / (ym * VREF);
    if (s) v = -v;
    c = $rtoi(v >= 0 ? v + 0.5 : v - 0.5);
    if (c > 127) c = 127;
    if (c < -127) c = -127;
    return c;
  endfunction

  initial begin
    int cycles;

    // reset: every output known one cycle after the reset is released
    #1200 rst_n = 1'b1;
    @(posedge clk) #1;
    if ($isunknown({z_sign, z, done, err, res, zf, hold, cc, clamp, xtop, ytop, xin, xcm,
                    ycm, yo1, zref, zss, fcm, fo1})) begin
      unknowns++;
      $display("FAIL unknown output after reset");
    end
    if (!(res && zf && hold && cc && !clamp && fcm && xtop == 0 && ytop == 0)) begin
      failures++;
      $display("FAIL idle switches after reset");
    end

    // the eight reference vectors
    convert(0, 1, 1, 0.494140625, 63);
    convert(0, 15, 1, 0.065755208, 126);
    convert(1, 15, 1, 0.065494792, -126);
    convert(0, 1, 15, -1.376953125, -12);
    convert(0, 7, 3, -0.417689732, -125);
    convert(0, 9, 12, 0.0078125, 1);
    convert(1, 3, 5, 0.016276042, -1);
    convert(0, 2, 1, 1.2, 127);

    // a sweep against the rounding rule, away from the exact half codes
    for (int k = -130; k <= 130; k += 7) begin
      real vd;
      vd = (k + 0.2) / 128.0 * VREF * 3.0 / 5.0;
      convert(0, 5, 3, vd, ideal(0, 5, 3, vd));
      convert(1, 5, 3, vd, ideal(1, 5, 3, vd));
    end

    // Y = 0 is refused with ERR and a zero result
    x = 4'd3;
    y = 4'd0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < 3) begin
      @(posedge clk) #1;
      cycles++;
    end
    if (!(done && err && z == 0)) begin
      failures++;
      $display("FAIL y = 0 not refused");
    end

    // START while busy is ignored: exactly one DONE in 12 clocks
    x_sign = 0;
    x = 4'd1;
    y = 4'd1;
    vin = VCM + 0.1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    repeat (12) begin
      @(posedge clk) #1;
      if (done) cycles++;
    end
    if (cycles != 1) begin
      failures++;
      $display("FAIL START while busy gave %0d results", cycles);
    end

    // START held high converts back to back, one result every 11 clocks
    @(negedge clk) start = 1'b1;
    cycles = 0;
    repeat (34) begin
      @(posedge clk) #1;
      if (done) cycles++;
    end
    start = 1'b0;
    if (cycles != 3) begin
      failures++;
      $display("FAIL back-to-back gave %0d results in 34 clocks", cycles);
    end
    repeat (12) @(posedge clk);

    // RST_N in mid-conversion returns to IDLE within a clock
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b0;
    #100;
    if (!(res && zf && hold && fcm && !fo1 && xtop == 0 && ytop == 0 && zss == 8'h01
          && dut.state == dut.IDLE)) begin
      failures++;
      $display("FAIL reset in mid-conversion");
    end
    #300 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
