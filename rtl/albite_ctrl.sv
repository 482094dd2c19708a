// Sequencer, SAR register and switch decode of the albite-ratio converter.

module albite_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       x_sign,    // 1 = negative numerator
    input  logic [3:0] x,
    input  logic [3:0] y,
    input  logic       dec,       // A2 decision, 1 when Vx > Vy

    output logic       z_sign,
    output logic [6:0] z,
    output logic       done,
    output logic       err,

    // lone switch drives, 1 = switch closed
    output logic       res,       // Sres, A1 reset
    output logic       zf,        // Szf
    output logic       hold,      // Sf and Sb
    output logic       cc,        // Sc, Miller capacitor in
    output logic       clamp,     // Sk
    output logic [3:0] xtop,
    output logic [3:0] ytop,

    // changeover drives: 1 = the first level, 0 = the other, one shifter a pair
    output logic [3:0] xin,       // Cx bottom to VIN, else VCM
    output logic [3:0] yo1,       // Cy bottom to O1, else VCM
    output logic [7:0] zmove,     // Cz bottom off its positive zero level, bit 0 the half element
    output logic       fo1,       // CF bottom to O1, else VCM

    // sample-and-hold drives, 1 = switch closed
    output logic       store,     // A3 a follower, its offset on the store pair
    output logic       sample_p2, // Ch bottom plate to VCM
    output logic       sample_p1, // Ch top plate to O1
    output logic       hold_pos,  // follower connection, z >= 0
    output logic       hold_neg   // voltage-inverter connection, z < 0
);

  // STATES
  typedef enum logic [3:0] {
    IDLE     = 4'd0,
    SAMPLE   = 4'd1,
    ZERO     = 4'd2,
    POLARITY = 4'd3,
    BITS     = 4'd4,
    DONE     = 4'd5
  } state_t;

  localparam int SWITCHES = 35;

  state_t     state, state_next;
  logic [2:0] bit_index, bit_index_next;   // trial bit during BITS, 6 down to 0
  logic [6:0] code, code_next;
  logic       negative, negative_next;
  logic       x_negative, x_negative_next;
  logic [3:0] x_word, x_word_next;
  logic [3:0] y_word, y_word_next;
  logic       z_sign_next, done_next, err_next;
  logic [6:0] z_next;
  logic       held, held_next;                  // Ch holds a conversion's result

  // NEXT STATE AND SAR REGISTER
  always_comb begin
    state_next      = state;
    bit_index_next  = bit_index;
    code_next       = code;
    negative_next   = negative;
    x_negative_next = x_negative;
    x_word_next     = x_word;
    y_word_next     = y_word;
    z_sign_next     = z_sign;
    z_next          = z;
    done_next       = 1'b0;
    err_next        = 1'b0;
    held_next       = held | (state == DONE);

    case (state)
      IDLE, DONE: begin
        if (start) begin
          x_negative_next = x_sign;
          x_word_next     = x;
          y_word_next     = y;
          if (y == 4'd0) begin
            // refused: one DONE clock with ERR and a zero result
            state_next  = DONE;
            z_sign_next = 1'b0;
            z_next      = 7'd0;
            done_next   = 1'b1;
            err_next    = 1'b1;
          end else begin
            state_next = SAMPLE;
          end
        end else begin
          state_next = IDLE;
        end
      end

      SAMPLE: state_next = ZERO;

      ZERO: begin
        // the sign decided in phase 2 is kept at this edge
        negative_next = ~dec;
        state_next    = POLARITY;
      end

      POLARITY: begin
        code_next      = 7'b1000000;
        bit_index_next = 3'd6;
        state_next     = BITS;
      end

      BITS: begin
        // keep the trial on d = 1 in the positive branch, on d = 0 in the negative one
        if (dec == negative) code_next[bit_index] = 1'b0;
        if (bit_index == 3'd0) begin
          state_next  = DONE;
          z_sign_next = negative;
          z_next      = code_next;
          done_next   = 1'b1;
        end else begin
          code_next[bit_index - 3'd1] = 1'b1;
          bit_index_next = bit_index - 3'd1;
        end
      end

      default: state_next = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      bit_index  <= 3'd0;
      code       <= 7'd0;
      negative   <= 1'b0;
      x_negative <= 1'b0;
      x_word     <= 4'd0;
      y_word     <= 4'd0;
      z_sign     <= 1'b0;
      z          <= 7'd0;
      done       <= 1'b0;
      err        <= 1'b0;
      held       <= 1'b0;
    end else begin
      state      <= state_next;
      bit_index  <= bit_index_next;
      code       <= code_next;
      negative   <= negative_next;
      x_negative <= x_negative_next;
      x_word     <= x_word_next;
      y_word     <= y_word_next;
      z_sign     <= z_sign_next;
      z          <= z_next;
      done       <= done_next;
      err        <= err_next;
      held       <= held_next;
    end
  end

  // SWITCH DECODE
  // One vector of switch states for a given state, phase and register contents.
  function automatic logic [SWITCHES-1:0] decode(
      input state_t     s,
      input logic       phase2,
      input logic       neg,
      input logic       xneg,
      input logic [3:0] xw,
      input logic [3:0] yw,
      input logic [6:0] c,
      input logic       zs,
      input logic [6:0] zw,
      input logic       h);
    logic       d_res, d_zf, d_hold, d_cc, d_clamp, d_fo1;
    logic       d_store, d_sp2, d_sp1, d_hpos, d_hneg;
    logic [3:0] d_xtop, d_ytop, d_xin, d_yo1;
    logic [7:0] bottoms_low;      // 1 = element at the low level of its branch

    // idle state: A1 reset through Szf, Cz positive zero, A2 a follower
    d_res   = 1'b1;
    d_zf    = 1'b1;
    d_hold  = 1'b1;
    d_cc    = 1'b1;
    d_clamp = 1'b0;
    d_fo1   = 1'b0;
    d_xtop  = 4'd0;
    d_ytop  = 4'd0;
    d_xin   = 4'd0;
    d_yo1   = 4'd0;
    bottoms_low = 8'b0000_0001;   // half element at VSS, the rest at VREF

    // S/H: the hold of the last result's sign, or the store until there is one
    d_store = ~h;
    d_sp2   = 1'b0;
    d_sp1   = 1'b0;
    d_hpos  = h & ~zs;
    d_hneg  = h & zs;

    case (s)
      SAMPLE: begin
        d_zf   = 1'b0;
        d_xtop = xw;
        d_ytop = yw;
        if (!phase2) begin
          d_xin = xneg ? 4'd0 : xw;
        end else begin
          d_res = 1'b0;
          d_xin = xneg ? xw : 4'd0;
          d_yo1 = yw;
        end
      end

      ZERO: begin
        d_hold  = 1'b0;
        d_clamp = ~phase2;
        d_cc    = ~phase2;
        if (phase2) begin
          d_res = 1'b0;
          d_fo1 = 1'b1;
        end
      end

      POLARITY: begin
        d_hold  = 1'b0;
        d_cc    = 1'b0;
        d_clamp = 1'b1;
        bottoms_low = neg ? 8'b1111_1110 : 8'b0000_0001;
      end

      BITS: begin
        d_res   = 1'b0;
        d_hold  = 1'b0;
        d_cc    = 1'b0;
        d_clamp = ~phase2;
        d_fo1   = 1'b1;
        // after the half step the half element sits at the other level of its branch
        bottoms_low = {c, 1'b0};
        if (neg) bottoms_low = ~bottoms_low;
      end

      // DA: in phase 2 A1 gives VCM + |z| VREF/128 from the positive zero state, with the
      // half element left at VSS, and Ch samples it. A3 stores its offset all clock.
      DONE: begin
        d_store = 1'b1;
        d_hpos  = 1'b0;
        d_hneg  = 1'b0;
        if (phase2) begin
          d_res       = 1'b0;
          d_fo1       = 1'b1;
          bottoms_low = {zw, 1'b1};
          d_sp2       = 1'b1;
          d_sp1       = 1'b1;
        end
      end

      default: ;
    endcase

    // Cz bottoms: low = VSS in the positive branch, which the negative branch mirrors.
    // Each drive is taken from the positive zero state, so that every changeover input
    // is low in the idle state, the level that a shifter keeps while VDDD is absent.
    return {d_res, d_zf, d_hold, d_cc, d_clamp, d_xtop, d_ytop, d_xin, d_yo1,
            bottoms_low ^ 8'b0000_0001, d_fo1, d_store, d_sp2, d_sp1, d_hpos, d_hneg};
  endfunction

  // Dual-edge output register: rise_q is loaded on the rising edge and fall_q on the
  // falling edge, and their XOR is the switch vector. Only one flop toggles per edge,
  // so no switch glitches when the phase and the state change together.
  logic [SWITCHES-1:0] rise_q, fall_q, phase1_value, phase2_value, switches;
  localparam logic [SWITCHES-1:0] IDLE_SWITCHES =
      {1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 4'd0, 4'd0, 4'd0, 4'd0, 8'd0, 1'b0, 1'b1, 4'd0};

  assign phase1_value = decode(state_next, 1'b0, negative_next, x_negative_next,
                               x_word_next, y_word_next, code_next, z_sign_next, z_next,
                               held_next);
  assign phase2_value = decode(state, 1'b1, negative, x_negative, x_word, y_word,
                               code, z_sign, z, held);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rise_q <= IDLE_SWITCHES;
    else        rise_q <= phase1_value ^ fall_q;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) fall_q <= '0;
    else        fall_q <= phase2_value ^ rise_q;
  end

  assign switches = rise_q ^ fall_q;
  assign {res, zf, hold, cc, clamp, xtop, ytop, xin, yo1, zmove, fo1,
          store, sample_p2, sample_p1, hold_pos, hold_neg} = switches;

endmodule
