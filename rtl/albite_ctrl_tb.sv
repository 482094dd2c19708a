// Self-checking testbench of the sequencer driving the real-number model of the charge balance.

`timescale 1ns / 1ps

module albite_ctrl_tb;

  localparam int  DONE_CLOCK = 10;           // DONE rises 10 clocks after the edge that takes START
  localparam int  WAIT_CLOCKS = 14;
  localparam real WATCHDOG_NS = 40.0e6;

  logic       clk = 1'b0;
  logic       rst_n;                         // unknown until the first reset
  logic       start = 1'b0;
  logic       x_sign = 1'b0;
  logic [3:0] x = 4'd0;
  logic [3:0] y = 4'd1;
  logic       dec;
  logic       z_sign, done, err;
  logic [6:0] z;
  logic       res, zf, hold, cc, clamp, fo1;
  logic [3:0] xtop, ytop, xin, yo1;
  logic [7:0] zmove;
  logic       store, sample_p2, sample_p1, hold_pos, hold_neg;

  real vin = 1.5;
  real vcm = 1.5;
  real vref = 1.0;
  real aout;

  albite_ctrl dut (.*);
  albite_model model (.*);

  always #500 clk = ~clk;

  // ERROR BOUND
  // A code passes within 0.75 LSB of the unrounded ideal: 0.5 LSB of rounding and 0.25 LSB
  // for the model at its design values, where A1's finite gain gives 0.12 LSB at x = 15,
  // y = 1. The bound stays below the 1 LSB of the specification so that a SAR that
  // truncates instead of rounding fails at the inputs 0.8 LSB above a code. +bound_lsb=
  // sets another bound, at most 1 LSB, for parameters other than the design values.
  real bound_lsb = 0.75;
  real worst_error_lsb = 0.0;

  // Once a hold has closed, AOUT must lie within 0.25 LSB of VCM + z VREF/128 until the
  // next DONE. At full scale the model's follower loses 127 (1/A3 + (Cz + CF + Cp)/(A1 CF)),
  // 0.08 LSB at the floors of 66 and 84 dB, and its inverter gains 127 Cp1/Ch, 0.13 LSB at
  // 0.1%, less the same gain terms. The bound stays below the 0.5 LSB of a DA that moves
  // the half element as well. +aout_bound_lsb= sets another bound, at most the 0.5 LSB
  // of the AOUT row.
  real aout_bound_lsb = 0.25;
  real worst_aout_lsb = 0.0;
  int  aout_checks = 0;                      // holds whose AOUT was checked
  int  failures = 0;
  int  conversions = 0;
  int  cycle = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %0d ns", message, $time);
  endtask

  initial begin
    #WATCHDOG_NS;
    $display("FAIL watchdog: the testbench did not finish in %0.0f ns", WATCHDOG_NS);
    $fatal(1, "watchdog");
  end

  // RESULT SAMPLER
  // Samples just after every rising edge, so DONE and the result it brings are settled.
  int  done_count = 0;
  int  done_cycle = 0;
  int  last_code = 0;
  logic last_err = 1'b0;

  always @(posedge clk) begin
    cycle++;
    #0.001;
    if (done === 1'b1) begin
      done_count++;
      done_cycle = cycle;
      last_code = z_sign ? -int'(z) : int'(z);
      last_err = err;
    end
  end

  // OUTPUT CHECKS
  always @(err) begin
    #0.001;
    if (rst_n === 1'b1 && err === 1'b1 && done !== 1'b1) fail("ERR without DONE");
  end

  always @(z_sign, z) begin
    #0.001;
    if (rst_n === 1'b1 && done !== 1'b1) fail("result changed without DONE");
  end

  // The decision is taken at the rising edge that ends an evaluation (clamp released,
  // hold open), and the flops still hold the values of the half clock before it here.
  always @(posedge clk) begin
    if (rst_n === 1'b1 && clamp === 1'b0 && hold === 1'b0 && $isunknown(dec))
      fail("unknown decision taken");
  end

  // SAMPLE AND HOLD STATE
  // held follows the sequencer's flop: set at the edge that leaves DONE, cleared by RST_N.
  // The S/H drives are the store and the DA sample in DONE, the hold of z's sign after
  // it, and the store alone from reset to the first DONE.
  logic held = 1'b0;

  task automatic check_sample_hold();
    logic phase2;
    phase2 = clk === 1'b0;
    if (hold_pos && hold_neg) fail("both hold connections closed");
    if ((hold_pos || hold_neg) && (store || sample_p2 || sample_p1))
      fail($sformatf("hold closed with store %b, sample_p2 %b, sample_p1 %b", store, sample_p2,
                     sample_p1));
    if ((sample_p2 || sample_p1) && !(done && phase2 && store))
      fail($sformatf("sample gate closed with DONE %b, phase 2 %b, store %b", done, phase2, store));

    if (done) begin
      if (!store) fail("store open in the DONE clock");
      if (phase2 && !(sample_p2 && sample_p1)) fail("Ch not sampling in DONE phase 2");
    end else if (held) begin
      if (store || hold_pos !== !z_sign || hold_neg !== z_sign)
        fail($sformatf("after DONE: store %b, hold_pos %b, hold_neg %b with z_sign %b", store,
                       hold_pos, hold_neg, z_sign));
    end else if (!store || hold_pos || hold_neg) begin
      fail($sformatf("before the first DONE after reset: store %b, hold_pos %b, hold_neg %b",
                     store, hold_pos, hold_neg));
    end
  endtask

  // SWITCH ORDER
  // Every check runs 1 ps after the drives change, on the settled state of one edge.
  logic [34:0] drives, settled;
  realtime hold_opened = -1.0e9;
  assign drives = {res, zf, hold, cc, clamp, xtop, ytop, xin, yo1, zmove, fo1,
                   store, sample_p2, sample_p1, hold_pos, hold_neg};

  always @(drives) begin
    logic b_res, b_zf, b_hold, b_cc, b_clamp;
    #0.001;
    {b_res, b_zf, b_hold, b_cc, b_clamp} = settled[34:30];

    if (rst_n !== 1'bx) begin
      if ($isunknown(drives)) fail($sformatf("unknown switch drive %b", drives));

      // array states
      if (!hold && (xtop | ytop) != 4'd0) fail("xy top gate closed while Vx is held");
      if (zf && (xtop | ytop) != 4'd0) fail("Cx or Cy on SN with Szf closed");
      if (!clamp && !(hold && cc) && !(!hold && !cc && !res))
        fail($sformatf("A2 unclamped, neither follower nor deciding: hold %b cc %b res %b",
                       hold, cc, res));
      if (!cc && hold) fail("Sc open with the hold closed");
      check_sample_hold();

      // transitions of this edge
      if (b_hold === 1'b1 && hold === 1'b0) begin
        hold_opened = $realtime;
        if (!(b_cc && cc)) fail("hold opened without Cc");
      end
      if (settled[4] === 1'b0 && store === 1'b1 && !(done && clk) && rst_n !== 1'b0)
        fail("store closed other than at DONE's rising edge or by RST_N");
      if (b_cc === 1'b1 && cc === 1'b0) begin
        if (!(b_hold === 1'b0 && b_clamp === 1'b1 && !clamp && $realtime - hold_opened >= 400.0))
          fail($sformatf({"Sc opened with hold %b and clamp %b before the edge, clamp %b, ",
                          "%0.1f ns after the hold opened"},
                         b_hold, b_clamp, clamp, $realtime - hold_opened));
      end
      if ((settled[29:22] !== drives[29:22] || b_zf !== zf) && !(res || !hold))
        fail("top gates or Szf moved with A1 out of reset and the hold closed");
    end
    settled = drives;
  end

  // DONE AND DA
  // Phase 1 of the DONE clock is the idle state with the store closed. Phase 2 converts
  // |z| from the positive zero state while Ch samples it.
  task automatic check_done_phase(input logic phase2);
    string where;
    logic [7:0] moved;
    where = phase2 ? "DONE phase 2" : "DONE phase 1";
    moved = phase2 ? {z, 1'b0} : 8'd0;
    if (res !== !phase2 || zf !== 1'b1)
      fail($sformatf("%s: res %b zf %b", where, res, zf));
    if (hold !== 1'b1 || cc !== 1'b1 || clamp !== 1'b0) fail($sformatf("%s: A2 not a follower", where));
    if (xtop !== 4'd0 || ytop !== 4'd0 || xin !== 4'd0 || yo1 !== 4'd0)
      fail($sformatf("%s: Cx or Cy off its idle state", where));
    if (zmove !== moved || fo1 !== phase2)
      fail($sformatf("%s: zmove %b fo1 %b with z %0d", where, zmove, fo1, z));
    if (store !== 1'b1 || sample_p2 !== phase2 || sample_p1 !== phase2
        || hold_pos !== 1'b0 || hold_neg !== 1'b0)
      fail($sformatf("%s: store %b, sample_p2 %b, sample_p1 %b, holds %b%b", where, store,
                     sample_p2, sample_p1, hold_pos, hold_neg));
  endtask

  task automatic check_aout(input int code, input string where);
    real error;
    error = (aout - vcm) * 128.0 / vref - code;
    if (error < 0.0) error = -error;
    if (error > worst_aout_lsb) worst_aout_lsb = error;
    if (!(error <= aout_bound_lsb))
      fail($sformatf("AOUT %0.6f V %s, %0.3f LSB off code %0d", aout, where, error, code));
  endtask

  // The held AOUT is checked at every clock edge from the falling one after the hold
  // closed to the next DONE's rising edge, and as RST_N falls, each time on the values
  // before the edge.
  logic aout_due = 1'b0;
  logic aout_seen = 1'b0;

  task automatic check_held_aout(input string where);
    if (!aout_due) return;
    check_aout(last_code, where);
    if (!aout_seen) aout_checks++;
    aout_seen = 1'b1;
  endtask

  always @(negedge rst_n) begin
    check_held_aout("in the hold as RST_N falls");
    held = 1'b0;
    aout_due = 1'b0;
  end

  always @(posedge clk) begin
    check_held_aout("in the hold");
    if (rst_n === 1'b1 && done === 1'b1) begin
      held = 1'b1;
      aout_due = 1'b1;
      aout_seen = 1'b0;
    end
    #0.002;
    if (rst_n === 1'b1 && done === 1'b1) begin
      aout_due = 1'b0;
      check_done_phase(1'b0);
    end
  end

  always @(negedge clk) begin
    check_held_aout("in the hold");
    #0.002;
    if (rst_n === 1'b1 && done === 1'b1) begin
      check_done_phase(1'b1);
      check_aout(0, "in the store");
    end
  end

  // IDLE LEVELS
  task automatic check_idle(input string where);
    if (res !== 1'b1 || zf !== 1'b1) fail($sformatf("%s: A1 not in reset through Szf", where));
    if (hold !== 1'b1 || cc !== 1'b1 || clamp !== 1'b0) fail($sformatf("%s: A2 not a follower", where));
    if (xtop !== 4'd0 || ytop !== 4'd0) fail($sformatf("%s: xy top gate closed", where));
    if (xin !== 4'd0 || yo1 !== 4'd0)
      fail($sformatf("%s: Cx or Cy bottom off its idle level", where));
    if (zmove !== 8'd0 || fo1 !== 1'b0)
      fail($sformatf("%s: Cz or CF bottom off its idle level", where));
    if (done !== 1'b0 || err !== 1'b0) fail($sformatf("%s: DONE or ERR high", where));
    if (store !== 1'b1 || sample_p2 !== 1'b0 || sample_p1 !== 1'b0 || hold_pos !== 1'b0
        || hold_neg !== 1'b0)
      fail($sformatf("%s: S/H not in the store", where));
    check_aout(0, where);
  endtask

  // IDEAL CODE
  function automatic real ideal(input logic sign, input int magnitude_x, input int magnitude_y,
                                input real vdiff);
    real v;
    v = 128.0 * magnitude_x * vdiff / (magnitude_y * vref);
    if (sign) v = -v;
    if (v > 127.0) v = 127.0;
    if (v < -127.0) v = -127.0;
    return v;
  endfunction

  function automatic string vector_name(input logic sign, input int magnitude_x,
                                        input int magnitude_y, input real vdiff);
    return $sformatf("x %s%0d y %0d vin-vcm %0.6f V", sign ? "-" : "+", magnitude_x, magnitude_y,
                     vdiff);
  endfunction

  task automatic check_code(input logic sign, input int magnitude_x, input int magnitude_y,
                            input real vdiff, input int code, input logic error_flag);
    real expected, error;
    expected = ideal(sign, magnitude_x, magnitude_y, vdiff);
    error = code - expected;
    if (error < 0.0) error = -error;
    if (error > worst_error_lsb) worst_error_lsb = error;
    conversions++;
    if (error_flag) fail($sformatf("ERR on %s", vector_name(sign, magnitude_x, magnitude_y, vdiff)));
    if (error > bound_lsb)
      fail($sformatf("code %0d on %s, ideal %0.3f, error %0.3f LSB", code,
                     vector_name(sign, magnitude_x, magnitude_y, vdiff), expected, error));
  endtask

  // ONE CONVERSION
  // START is taken at the first rising edge. The words are then inverted, to show that
  // only the captured ones count.
  task automatic convert(input logic sign, input int magnitude_x, input int magnitude_y,
                         input real vdiff);
    int first, count;
    x_sign = sign;
    x = magnitude_x[3:0];
    y = magnitude_y[3:0];
    vin = vcm + vdiff;
    @(negedge clk) start = 1'b1;
    first = cycle + 1;                       // the edge that takes START
    count = done_count;
    @(negedge clk) start = 1'b0;
    x_sign = ~sign;
    x = ~x;
    y = ~y;
    while (done_count == count && cycle - first < WAIT_CLOCKS) @(posedge clk) #0.002;
    if (done_count == count) begin
      fail($sformatf("no DONE on %s", vector_name(sign, magnitude_x, magnitude_y, vdiff)));
    end else begin
      if (done_cycle - first != DONE_CLOCK)
        fail($sformatf("DONE %0d clocks after START on %s", done_cycle - first,
                       vector_name(sign, magnitude_x, magnitude_y, vdiff)));
      check_code(sign, magnitude_x, magnitude_y, vdiff, last_code, last_err);
    end
  endtask

  // SWEEP OF X AND Y
  // Three inputs a pair: near the top of the pair's reach, at -0.41 of it and near zero,
  // with fractions of 0.8, 0.2 and 0.65 LSB. The reach keeps VIN at least 0.1 V above VSS.
  task automatic sweep_pair(input logic sign, input int magnitude_x, input int magnitude_y);
    real reach, target[3];
    if (magnitude_x == 0) begin
      convert(sign, 0, magnitude_y, 0.9);
      convert(sign, 0, magnitude_y, -1.2);
      convert(sign, 0, magnitude_y, 0.05);
      return;
    end
    reach = 128.0 * magnitude_x * 1.4 / magnitude_y;
    if (reach > 126.0) reach = 126.0;
    target[0] = $floor(0.93 * reach) + 0.8;
    target[1] = -($floor(0.41 * reach) + 0.2);
    target[2] = $floor(0.07 * reach) + 0.65;
    for (int i = 0; i < 3; i++) begin
      real vdiff;
      vdiff = target[i] * magnitude_y * vref / (128.0 * magnitude_x);
      if (sign) vdiff = -vdiff;
      convert(sign, magnitude_x, magnitude_y, vdiff);
    end
  endtask

  // REFUSAL
  // Y = 0 gives DONE with ERR and Z = 0 within two clocks, and A1 stays in reset in its
  // phase 1. The DA of Z = 0 then puts AOUT at VCM on the follower connection.
  task automatic refuse();
    int first, count;
    logic sampled;
    convert(1, 1, 1, 0.494140625);           // leaves Z = -63 to be cleared
    x_sign = 1'b0;
    x = 4'd3;
    y = 4'd0;
    vin = vcm + 0.3;
    sampled = 1'b0;
    @(negedge clk) start = 1'b1;
    first = cycle + 1;                       // the edge that takes START
    count = done_count;
    @(negedge clk) start = 1'b0;
    while (cycle - first < 4) begin
      if (res !== 1'b1 || xtop !== 4'd0 || ytop !== 4'd0 || zf !== 1'b1)
        fail("A1 left its reset on Y = 0");
      @(posedge clk) #0.002;
    end
    if (done_count != count + 1) fail($sformatf("%0d DONE pulses on Y = 0", done_count - count));
    else if (done_cycle - first > 1) fail($sformatf("Y = 0 refused %0d clocks after START", done_cycle - first));
    if (done_count > count && !(last_err === 1'b1 && last_code == 0))
      fail($sformatf("Y = 0 gave code %0d with ERR %b", last_code, last_err));
    if (hold_pos !== 1'b1 || hold_neg !== 1'b0)
      fail($sformatf("Y = 0 left hold_pos %b, hold_neg %b", hold_pos, hold_neg));
    check_aout(0, "after Y = 0");
    convert(1, 3, 5, 0.016276042);           // a clean conversion afterwards
  endtask

  // START WHILE BUSY
  // A second START during clock k of the conversion, with other words, must be ignored.
  task automatic busy_start(input int clock_index);
    int first, count;
    x_sign = 1'b0;
    x = 4'd1;
    y = 4'd1;
    vin = vcm + 0.494140625;
    @(negedge clk) start = 1'b1;
    first = cycle + 1;                       // the edge that takes START
    count = done_count;
    @(negedge clk) start = 1'b0;
    x_sign = 1'b1;
    x = 4'd15;
    y = 4'd2;
    repeat (clock_index) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (cycle - first < 2 * DONE_CLOCK + 4) @(posedge clk) #0.002;
    if (done_count != count + 1)
      fail($sformatf("START in clock %0d of a conversion gave %0d results", clock_index,
                     done_count - count));
    else begin
      if (done_cycle - first != DONE_CLOCK)
        fail($sformatf("START in clock %0d of a conversion moved DONE to %0d clocks after the first",
                       clock_index, done_cycle - first));
      check_code(0, 1, 1, 0.494140625, last_code, last_err);
    end
  endtask

  // BACK TO BACK
  // START held high converts every 11 clocks. The next words and input are set in each
  // DONE clock, before the edge that takes them.
  task automatic back_to_back();
    logic sign[4] = '{1'b0, 1'b1, 1'b0, 1'b0};
    int   magnitude_x[4] = '{15, 15, 7, 9};
    int   magnitude_y[4] = '{1, 1, 3, 12};
    real  vdiff[4] = '{0.065755208, 0.065494792, -0.417689732, 0.0078125};
    int   count, previous;
    x_sign = sign[0];
    x = magnitude_x[0];
    y = magnitude_y[0];
    vin = vcm + vdiff[0];
    @(negedge clk) start = 1'b1;
    previous = cycle;
    for (int i = 0; i < 4; i++) begin
      count = done_count;
      while (done_count == count && cycle - previous < 2 * (DONE_CLOCK + 1)) @(posedge clk) #0.002;
      if (done_count == count) begin
        fail($sformatf("no DONE on conversion %0d of a back-to-back run", i));
        break;
      end
      if (done_cycle - previous != DONE_CLOCK + 1)
        fail($sformatf("back-to-back DONE %0d clocks after the last, not %0d",
                       done_cycle - previous, DONE_CLOCK + 1));
      previous = done_cycle;
      check_code(sign[i], magnitude_x[i], magnitude_y[i], vdiff[i], last_code, last_err);
      if (i < 3) begin
        x_sign = sign[i + 1];
        x = magnitude_x[i + 1];
        y = magnitude_y[i + 1];
        vin = vcm + vdiff[i + 1];
      end
      if (i == 2) begin
        @(posedge clk);                      // the last conversion is taken here
        @(negedge clk) start = 1'b0;
      end
    end
    count = done_count;
    repeat (2 * (DONE_CLOCK + 1)) @(posedge clk) #0.002;
    if (done_count != count) fail("a conversion ran after START fell");
  endtask

  // RESET IN MID-CONVERSION
  // RST_N falls in the middle of the given half of clock k. Within a clock A1 must be in
  // reset with every plate at its idle level, no conversion may start without START
  // after the release, and the next conversion must be clean.
  task automatic reset_during(input int clock_index, input logic second_half);
    string where;
    where = $sformatf("RST_N low in clock %0d %s", clock_index, second_half ? "phase 2" : "phase 1");
    x_sign = clock_index[0];
    x = 4'd15;
    y = 4'd1;
    vin = vcm + 0.065755208;
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    #250 start = 1'b0;
    #(clock_index * 1000 + (second_half ? 500 : 0));
    rst_n = 1'b0;
    #100 check_idle(where);
    @(posedge clk) #0.002 check_idle(where);
    @(negedge clk) #0.002 check_idle(where);
    @(posedge clk) #250 rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk) #0.002 check_idle({where, ", after the release"});
    end
    convert(1, 7, 3, 0.417689732);
  endtask

  // SEQUENCE
  initial begin
    if ($value$plusargs("bound_lsb=%f", bound_lsb) && bound_lsb > 1.0)
      $fatal(1, "+bound_lsb=%f is beyond the 1 LSB of the specification", bound_lsb);
    if ($value$plusargs("aout_bound_lsb=%f", aout_bound_lsb) && aout_bound_lsb > 0.5)
      $fatal(1, "+aout_bound_lsb=%f is beyond the 0.5 LSB of the AOUT row", aout_bound_lsb);

    #1 rst_n = 1'b0;
    #1200 rst_n = 1'b1;
    @(posedge clk) #0.002 check_idle("after reset");

    // the eight vectors of the convert bench
    convert(0, 1, 1, 0.494140625);
    convert(0, 15, 1, 0.065755208);
    convert(1, 15, 1, 0.065494792);
    convert(0, 1, 15, -1.376953125);
    convert(0, 7, 3, -0.417689732);
    convert(0, 9, 12, 0.0078125);
    convert(1, 3, 5, 0.016276042);
    convert(0, 2, 1, 1.2);

    for (int magnitude_x = 0; magnitude_x < 16; magnitude_x++)
      for (int magnitude_y = 1; magnitude_y < 16; magnitude_y++) begin
        sweep_pair(0, magnitude_x, magnitude_y);
        sweep_pair(1, magnitude_x, magnitude_y);
      end

    // full scale and beyond
    convert(0, 15, 1, 0.5);
    convert(1, 15, 1, 0.5);
    convert(0, 2, 1, -1.2);
    convert(0, 15, 1, 126.8 / (128.0 * 15));
    convert(1, 1, 1, 127.3 / 128.0);

    refuse();
    for (int k = 0; k < DONE_CLOCK; k++) busy_start(k);
    back_to_back();
    for (int k = 0; k <= DONE_CLOCK; k++) begin
      reset_during(k, 1'b0);
      reset_during(k, 1'b1);
    end

    repeat (2) @(posedge clk);               // the last hold closes and is checked
    if (aout_checks < conversions)
      fail($sformatf("AOUT checked in %0d holds for %0d conversions", aout_checks, conversions));

    $display("conversions = %0d", conversions);
    $display("worst_error_lsb = %0.4f", worst_error_lsb);
    $display("bound_lsb = %0.3f", bound_lsb);
    $display("aout_checks = %0d", aout_checks);
    $display("worst_aout_lsb = %0.4f", worst_aout_lsb);
    $display("aout_bound_lsb = %0.3f", aout_bound_lsb);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
