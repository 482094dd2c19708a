// Real-number model of the albite-ratio charge balance, driven by the sequencer's switch states.

module albite_model (
    input  real        vin, vcm, vref,              // volts
    input  logic       res, zf, hold, cc, clamp,    // the sequencer's switch drives, 1 = closed
    input  logic [3:0] xtop, ytop,
    input  logic [3:0] xin, yo1,                    // changeover drives, one shifter a pair
    input  logic [7:0] zmove,
    input  logic       fo1,
    input  logic       store, sample_p2, sample_p1, // sample-and-hold drives, 1 = closed
    input  logic       hold_pos, hold_neg,
    output logic       dec,                         // 1 when Vx > Vy, as A2's decision
    output real        aout                         // volts
);
  timeunit 1ns;
  timeprecision 1ps;

  // SHIFTER DELAYS
  // Every gate opens before any gate closes, and the late flavour trails the early one
  // by 5 ns on both edges, so Sres and the hold open before a bottom plate or a top gate
  // moves. The values, in ns, are round figures inside the ls_up rows, not measurements.
  localparam int EARLY_OPEN  = 4;
  localparam int EARLY_CLOSE = 14;
  localparam int LATE_OPEN   = 9;
  localparam int LATE_CLOSE  = 19;

  // CAPACITORS
  // Charges are top-plate charges in fC, capacitances in fF, so that C * V is in fC.
  localparam int CX  = 0;     // Cx bits 0 to 3
  localparam int CY  = 4;     // Cy bits 0 to 3
  localparam int CZ  = 8;     // Cz elements 0 (half) to 7
  localparam int CF  = 16;
  localparam int PSN = 17;    // SN to VSS, A1's input and the top-gate junctions
  localparam int PZF = 18;    // ZFT to VSS
  localparam int SNO = 19;    // SN to O1, across Sres and the wiring
  localparam int ZFO = 20;    // ZFT to O1
  localparam int CAPS = 21;

  localparam int FLOATING = 0, ON_SN = 1, ON_ZFT = 2;   // where a top plate sits
  localparam int DRIVEN = 0, TO_O1 = 1, LOOSE = 2;      // what holds a bottom plate

  real capacitance [CAPS];
  real charge [CAPS];

  // A1 AND A2
  real a1_gain;               // open-loop DC gain, V/V
  real a1_offset;             // input offset, V
  real sres_charge;           // net charge that Sres leaves on SN as it opens, fC
  real a2_offset;             // Vx - Vy at which A2's decision changes after the hold, V
  real o1_swing;              // O1 clips at VCM +- this, V

  // A3 AND CH
  real a3_gain;               // open-loop DC gain, V/V
  real ch;                    // hold capacitor, fF
  real cp1;                   // stray of Ch's top plate P1 to VSS, fF
  real cbal;                  // balance capacitor from P2 to the island, fF

  // node voltages, taken from VCM
  real u_sn, u_zft, u_o1;
  real vx_held;
  real v_ch;                  // O1 that Ch sampled against VCM

  // PARAMETERS
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "albite_model: plusarg +%s is missing", name);
    return value;
  endfunction

  initial begin
    for (int i = 0; i < 4; i++) begin
      capacitance[CX + i] = required($sformatf("cx%0d", i));
      capacitance[CY + i] = required($sformatf("cy%0d", i));
    end
    for (int i = 0; i < 8; i++) capacitance[CZ + i] = required($sformatf("cz%0d", i));
    capacitance[CF]  = required("cf");
    capacitance[PSN] = required("cp_sn");
    capacitance[PZF] = required("cp_zft");
    capacitance[SNO] = required("c_sn_o1");
    capacitance[ZFO] = required("c_zft_o1");
    a1_gain     = 10.0 ** (required("a1_gain_db") / 20.0);
    a1_offset   = required("a1_offset_mv") * 1e-3;
    sres_charge = required("sres_fc");
    a2_offset   = required("a2_offset_mv") * 1e-3;
    o1_swing    = required("o1_swing_v");
    a3_gain     = 10.0 ** (required("a3_gain_db") / 20.0);
    ch          = required("ch_ff");
    cp1         = required("cp1_ff");
    cbal        = required("cbal_ff");
    if (!(ch > 0.0) || cp1 < 0.0 || cbal < 0.0)
      $fatal(1, "albite_model: Ch is %f fF, its stray %f fF and the balance %f fF", ch, cp1, cbal);
    for (int i = 0; i < CAPS; i++) begin
      if (capacitance[i] < 0.0 || (i < PSN && !(capacitance[i] > 0.0)))
        $fatal(1, "albite_model: capacitor %0d is %f fF", i, capacitance[i]);
      charge[i] = 0.0;
    end
    if (!(capacitance[PSN] > 0.0) || !(capacitance[PZF] > 0.0))
      $fatal(1, "albite_model: SN and ZFT need a parasitic capacitance above zero");
    u_sn    = 0.0;
    u_zft   = 0.0;
    u_o1    = 0.0;
    vx_held = 0.0;
    v_ch    = 0.0;
  end

  // CHANGEOVER PAIRS
  // One shifter drives both gates of a pair: the gate of the first level follows the
  // input and the other its complement, each with the late flavour's delays.
  logic [3:0] xcm, ycm;
  logic [7:0] zref, zss;
  logic       fcm;
  assign xcm  = ~xin;
  assign ycm  = ~yo1;
  assign zss  = zmove ^ 8'b0000_0001;
  assign zref = ~zss;
  assign fcm  = ~fo1;

  // DELAYED DRIVES
  // Each drive takes its openings at the flavour's opening delay and its closings at
  // the closing delay, as two transport-delayed updates of the same vector.
  logic       res_d = 1'b0, zf_d = 1'b0, hold_d = 1'b0, cc_d = 1'b0, clamp_d = 1'b0;
  logic [3:0] xtop_d = '0, ytop_d = '0, xin_d = '0, xcm_d = '0, ycm_d = '0, yo1_d = '0;
  logic [7:0] zref_d = '0, zss_d = '0;
  logic       fcm_d = 1'b0, fo1_d = 1'b0;

  always @(res)   begin res_d   <= #EARLY_OPEN res_d & res;     res_d   <= #EARLY_CLOSE res;   end
  always @(zf)    begin zf_d    <= #EARLY_OPEN zf_d & zf;       zf_d    <= #EARLY_CLOSE zf;    end
  always @(hold)  begin hold_d  <= #EARLY_OPEN hold_d & hold;   hold_d  <= #EARLY_CLOSE hold;  end
  always @(cc)    begin cc_d    <= #EARLY_OPEN cc_d & cc;       cc_d    <= #EARLY_CLOSE cc;    end
  always @(clamp) begin clamp_d <= #EARLY_OPEN clamp_d & clamp; clamp_d <= #EARLY_CLOSE clamp; end

  always @(xtop) begin xtop_d <= #LATE_OPEN xtop_d & xtop; xtop_d <= #LATE_CLOSE xtop; end
  always @(ytop) begin ytop_d <= #LATE_OPEN ytop_d & ytop; ytop_d <= #LATE_CLOSE ytop; end
  always @(xin)  begin xin_d  <= #LATE_OPEN xin_d & xin;   xin_d  <= #LATE_CLOSE xin;  end
  always @(xcm)  begin xcm_d  <= #LATE_OPEN xcm_d & xcm;   xcm_d  <= #LATE_CLOSE xcm;  end
  always @(ycm)  begin ycm_d  <= #LATE_OPEN ycm_d & ycm;   ycm_d  <= #LATE_CLOSE ycm;  end
  always @(yo1)  begin yo1_d  <= #LATE_OPEN yo1_d & yo1;   yo1_d  <= #LATE_CLOSE yo1;  end
  always @(zref) begin zref_d <= #LATE_OPEN zref_d & zref; zref_d <= #LATE_CLOSE zref; end
  always @(zss)  begin zss_d  <= #LATE_OPEN zss_d & zss;   zss_d  <= #LATE_CLOSE zss;  end
  always @(fcm)  begin fcm_d  <= #LATE_OPEN fcm_d & fcm;   fcm_d  <= #LATE_CLOSE fcm;  end
  always @(fo1)  begin fo1_d  <= #LATE_OPEN fo1_d & fo1;   fo1_d  <= #LATE_CLOSE fo1;  end

  // sample and hold: the store and P2 early, P1 and the holds late
  logic store_d = 1'b0, sample_p2_d = 1'b0, sample_p1_d = 1'b0;
  logic hold_pos_d = 1'b0, hold_neg_d = 1'b0;

  always @(store)     begin store_d     <= #EARLY_OPEN store_d & store;         store_d     <= #EARLY_CLOSE store;     end
  always @(sample_p2) begin sample_p2_d <= #EARLY_OPEN sample_p2_d & sample_p2; sample_p2_d <= #EARLY_CLOSE sample_p2; end
  always @(sample_p1) begin sample_p1_d <= #LATE_OPEN sample_p1_d & sample_p1;  sample_p1_d <= #LATE_CLOSE sample_p1;  end
  always @(hold_pos)  begin hold_pos_d  <= #LATE_OPEN hold_pos_d & hold_pos;    hold_pos_d  <= #LATE_CLOSE hold_pos;   end
  always @(hold_neg)  begin hold_neg_d  <= #LATE_OPEN hold_neg_d & hold_neg;    hold_neg_d  <= #LATE_CLOSE hold_neg;   end

  // CHARGE BALANCE
  // At every change of a delayed drive or an input the charge of each floating island
  // is kept, Sres adds its charge as it opens, and the node voltages are solved again.
  // Unknown drives count as open, so the model stays defined before reset.
  int  top [CAPS];
  int  bottom [CAPS];
  real level [CAPS];          // bottom voltage from VCM where DRIVEN
  logic res_was = 1'b0, hold_was = 1'b0, sample_p1_was = 1'b0;

  function automatic logic closed(input logic drive);
    return drive === 1'b1;
  endfunction

  task automatic place_bottom(input int i, input logic to_a, input real a, input logic to_b,
                              input real b, input logic to_o1);
    if (closed(to_a) + closed(to_b) + closed(to_o1) > 1)
      $error("albite_model: bottom plate of capacitor %0d driven from two levels", i);
    if (closed(to_a))       begin bottom[i] = DRIVEN; level[i] = a; end
    else if (closed(to_b))  begin bottom[i] = DRIVEN; level[i] = b; end
    else if (closed(to_o1)) bottom[i] = TO_O1;
    else                    bottom[i] = LOOSE;
  endtask

  // One island: its charge q = sum over its capacitors of C (u - bottom), with A1's
  // output u_o1 among the bottoms. Returns u for a given u_o1.
  function automatic real island_voltage(input int node, input real q, input real o1);
    real total, driven_charge;
    total = 0.0;
    driven_charge = q;
    for (int i = 0; i < CAPS; i++) begin
      if (top[i] != node) continue;
      case (bottom[i])
        DRIVEN: begin total += capacitance[i]; driven_charge += capacitance[i] * level[i]; end
        TO_O1:  begin total += capacitance[i]; driven_charge += capacitance[i] * o1; end
        default: driven_charge -= charge[i];
      endcase
    end
    return driven_charge / total;
  endfunction

  function automatic real island_charge(input int node);
    real q;
    q = 0.0;
    for (int i = 0; i < CAPS; i++) if (top[i] == node) q += charge[i];
    return q;
  endfunction

  task automatic settle();
    real q_sn, q_zft, u_free, slope;
    int  zft_node;

    // A2 stores O1 as the hold opens, and Ch as P1's gate opens, before this event moves
    // anything. P2 opened at VCM first, so Ch holds O1 from VCM.
    if (closed(hold_was) && !closed(hold_d)) vx_held = u_o1;
    if (closed(sample_p1_was) && !closed(sample_p1_d)) v_ch = u_o1;

    // topology after the event
    zft_node = closed(zf_d) ? ON_SN : ON_ZFT;
    for (int i = 0; i < 4; i++) begin
      top[CX + i] = closed(xtop_d[i]) ? ON_SN : FLOATING;
      top[CY + i] = closed(ytop_d[i]) ? ON_SN : FLOATING;
      place_bottom(CX + i, xin_d[i], vin - vcm, xcm_d[i], 0.0, 1'b0);
      place_bottom(CY + i, ycm_d[i], 0.0, 1'b0, 0.0, yo1_d[i]);
    end
    for (int i = 0; i < 8; i++) begin
      top[CZ + i] = zft_node;
      place_bottom(CZ + i, zref_d[i], vref - vcm, zss_d[i], -vcm, 1'b0);
    end
    top[CF] = zft_node;
    place_bottom(CF, fcm_d, 0.0, 1'b0, 0.0, fo1_d);
    top[PSN] = ON_SN;
    bottom[PSN] = DRIVEN;
    level[PSN] = -vcm;
    top[PZF] = zft_node;
    bottom[PZF] = DRIVEN;
    level[PZF] = -vcm;
    top[SNO] = ON_SN;
    bottom[SNO] = TO_O1;
    top[ZFO] = zft_node;
    bottom[ZFO] = TO_O1;

    // SN island and A1
    if (closed(res_d)) begin
      // reset: SN = O1 = A vos / (1 + A)
      u_sn = a1_gain * a1_offset / (1.0 + a1_gain);
      u_o1 = u_sn;
    end else begin
      q_sn = island_charge(ON_SN);
      if (closed(res_was)) q_sn += sres_charge;
      // u = u_free + slope u_o1 by the island, and u_o1 = A (vos - u) by A1
      u_free = island_voltage(ON_SN, q_sn, 0.0);
      slope = island_voltage(ON_SN, q_sn, 1.0) - u_free;
      u_sn = (u_free + slope * a1_gain * a1_offset) / (1.0 + slope * a1_gain);
      u_o1 = a1_gain * (a1_offset - u_sn);
      if (u_o1 > o1_swing || u_o1 < -o1_swing) begin
        u_o1 = u_o1 > 0.0 ? o1_swing : -o1_swing;
        u_sn = island_voltage(ON_SN, q_sn, u_o1);
      end
    end

    // ZFT island while Szf is open
    if (zft_node == ON_SN) begin
      u_zft = u_sn;
    end else begin
      q_zft = island_charge(ON_ZFT);
      u_zft = island_voltage(ON_ZFT, q_zft, u_o1);
    end

    // new charges of every capacitor whose plates are both held
    for (int i = 0; i < CAPS; i++) begin
      if (top[i] == FLOATING || bottom[i] == LOOSE) continue;
      charge[i] = capacitance[i] * ((top[i] == ON_SN ? u_sn : u_zft)
                                    - (bottom[i] == TO_O1 ? u_o1 : level[i]));
    end

    res_was       = res_d;
    hold_was      = hold_d;
    sample_p1_was = sample_p1_d;

    // A2 compares only with the hold open, the clamp released and Cc switched out
    dec = !closed(hold_d) && !closed(clamp_d) && !closed(cc_d) && (vx_held - u_o1 > a2_offset);

    hold_output();
  endtask

  // SAMPLE AND HOLD
  // A3's offset is cancelled by its store pair and not modelled, so AOUT sits at VCM in
  // the store and until a hold connection closes.
  task automatic hold_output();
    real u_island;
    if ((closed(hold_pos_d) || closed(hold_neg_d))
        && closed(hold_pos_d) + closed(hold_neg_d) + closed(store_d) + closed(sample_p1_d)
           + closed(sample_p2_d) > 1)
      $error("albite_model: a hold connection closed with another S/H gate");

    if (closed(hold_pos_d)) begin
      // follower: P2 on the island, P1 on A3's output
      aout = vcm + v_ch * a3_gain / (1.0 + a3_gain);
    end else if (closed(hold_neg_d)) begin
      // inverter: P1 and its stray keep (ch + cp1) v on the island, A3 drives P2 to -A u,
      // and the balance capacitor from P2 takes back what the stray adds
      u_island = v_ch * (ch + cp1) / ((ch + cbal) * (1.0 + a3_gain) + cp1);
      aout = vcm - a3_gain * u_island;
    end else begin
      aout = vcm;
    end
  endtask

  initial begin
    dec  = 1'b0;
    aout = 0.0;
  end

  always @(res_d or zf_d or hold_d or cc_d or clamp_d or xtop_d or ytop_d or xin_d or xcm_d
           or ycm_d or yo1_d or zref_d or zss_d or fcm_d or fo1_d or store_d or sample_p2_d
           or sample_p1_d or hold_pos_d or hold_neg_d or vin or vcm or vref)
    settle();

endmodule
