// Sequencer and charge-balance model converting a list of vectors at 1 MHz.

module albite_run;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int PERIOD = 1000;
  localparam int HOLD_READ = 100;   // ns after the edge that closes the hold, past the late shifter

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic x_sign = 1'b0;
  logic [3:0] x = 4'd0, y = 4'd0;
  real vin, vcm, vref, aout;

  logic dec, z_sign, done, err;
  logic [6:0] z;
  logic res, zf, hold, cc, clamp, fo1;
  logic [3:0] xtop, ytop, xin, yo1;
  logic [7:0] zmove;
  logic store, sample_p2, sample_p1, hold_pos, hold_neg;

  albite_ctrl ctrl (.*);
  albite_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  // VECTORS
  // A file of "x_sign x y VIN-VCM" lines (+vectors=FILE), or one vector by +x_sign,
  // +x, +y and +vdiff. Every vector prints "z = CODE" in its order, and then "aout = VOLTS"
  // once the hold of its sign has closed, or "aout = none" if no hold closed.
  int    file, count, found, sign_in, x_in, y_in;
  real   vdiff;
  string path;

  function automatic bit next_vector();
    if (file != 0) begin
      found = $fscanf(file, "%d %d %d %f\n", sign_in, x_in, y_in, vdiff);
      if (found == 4) return 1'b1;
      if (found > 0 || !$feof(file)) $fatal(1, "albite_run: vector %0d is garbled", count + 1);
      return 1'b0;
    end
    return count == 0;
  endfunction

  // Called in the DONE clock: the next rising edge closes the hold of the result.
  task automatic read_aout();
    @(posedge clk);
    #HOLD_READ;
    if (hold_pos === 1'b1 || hold_neg === 1'b1) $display("aout = %.6f", aout);
    else                                       $display("aout = none");
  endtask

  initial begin
    vcm  = 1.5;
    vref = 1.0;
    if ($value$plusargs("vcm_v=%f", vcm)) ;
    if ($value$plusargs("vref_v=%f", vref)) ;
    file = 0;
    if ($value$plusargs("vectors=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "albite_run: cannot open %s", path);
    end else if (!($value$plusargs("x_sign=%d", sign_in) && $value$plusargs("x=%d", x_in)
                   && $value$plusargs("y=%d", y_in) && $value$plusargs("vdiff=%f", vdiff))) begin
      $fatal(1, "albite_run: give +vectors=FILE, or +x_sign, +x, +y and +vdiff");
    end
    count = 0;
    vin = vcm;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // START stays high, so conversions run back to back; the next vector is set up in
    // the DONE clock of the last one, before the edge that captures it.
    while (next_vector()) begin
      if (x_in < 0 || x_in > 15 || y_in < 0 || y_in > 15 || (sign_in != 0 && sign_in != 1))
        $fatal(1, "albite_run: vector %0d is out of range", count + 1);
      x_sign = sign_in[0];
      x = x_in[3:0];
      y = y_in[3:0];
      vin = vcm + vdiff;
      @(negedge clk);
      start = 1'b1;
      if (count > 0) read_aout();
      @(posedge done);
      #1;
      if (err) $display("z = error");
      else     $display("z = %0d", z_sign ? -int'(z) : int'(z));
      count++;
    end
    @(negedge clk);
    read_aout();
    $display("vectors = %0d", count);
    $finish;
  end

endmodule
