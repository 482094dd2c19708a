Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and
the plan. A second review of the plan added cases S1 to S3. Each row gives the failing
case, its severity, the fix, and the bench or run that covers it. Figures are from the
schematic, in the runs named in the README's results unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one top switch for all of Cx and Cy, every unit sat on SN, so the SAMPLE
       feedback factor at y = 1 was 1/30.5. Vx fell 2.3% short at the hold at the slow
       corner and vector 2 read 123.
     - serious
     - One top gate per Cx and Cy bit, so only the selected bits load SN (beta = 1/16.5
       at x = 15, y = 1).
     - a1_loop, configuration transfer_x15_y1; convert vectors 1 to 3; settle
   * - R2
     - Minimum-size array gates left 0.8 to 3.6% of the POLARITY step into ZFT unsettled,
       moving the negative branch's zero by up to 4.5 LSB.
     - serious
     - Szf and the top gates are sized for resistance (Szf about 1.5 kohm at ss, 125 C),
       A1 stays in reset for all of POLARITY, and every reset outside SAMPLE keeps Szf on
       with Cz in the positive zero state.
     - settle, event polarity_reset; convert vectors 3, 4, 5 and 7
   * - R3
     - A1's reset loop in IDLE and DONE had no defined load and no bench.
     - serious
     - IDLE and DONE keep Szf on, so every reset has the ZFT load; PM is required in
       every reset configuration.
     - a1_loop, configurations reset_idle, reset_zero, reset_polarity and the four
       SAMPLE resets
   * - R4
     - Sc could open before Sf and Sb, leaving A2 a follower without Cc and ringing into
       the hold.
     - serious
     - Sc opens only at the ZERO falling edge, together with the clamp release, one clock
       after the hold.
     - sequencer testbench; a2_decide (hold residue); zero; convert vectors 6 and 7
   * - R5
     - Bottom gates could open before Sres, leaving their signal-dependent charge on SN
       (0.39 LSB at code 127).
     - serious for the budget
     - Early shifters drive Sres and the hold, late ones every bottom plate.
     - ls_up (margin_early_late_ns, margin_open_close_ns); convert vectors 1 and 2
   * - R6
     - A zero run was costed as one conversion, and CI came to 66 minutes.
     - serious
     - The zero bench searches the sign decision in runs that end at the ZERO decision,
       and the model's agreement comes from the convert runs.
     - the cost of each bench in the README
   * - R7
     - A gain read from the broken SAMPLE loop at y = 1 gives A times beta (30 dB short).
     - minor
     - gain_db is A1's open-loop gain at the reset operating point, read as
       v(O1)/v(INN) with the loop opened at INN.
     - a1_loop
   * - R8
     - With VDDD up and VDDA absent, every PMOS of the switches conducts and back-powers
       VDDA from the inputs.
     - minor
     - VDDA must come up before or with VIN, VCM and VREF; each shifter holds its switch
       open while VDDD is absent.
     - ls_up (off_on_v); the power-up order runs in the crossings pass are not run yet
   * - S1
     - A zero search with alterparam and reset could redraw the mismatch at every step,
       which understates sigma.
     - serious
     - Each step is an ngspice process of its own that loads the sample's header and
       seed; each prints two MIM units, and a changed draw fails the sample.
     - zero (benches/zero.py), tests/test_zero.py
   * - S2
     - The budget counted capacitor mismatch at one sigma; at three sigma the analog error
       at x = 15, y = 1 reached 0.74 LSB.
     - serious
     - The budget takes mismatch at three sigma (random terms in RSS, systematic ones
       added) and sets Cu_xy = 700 fF, the smallest unit that keeps every vector within
       0.5 LSB.
     - budget/budget.py, tests/test_budget.py
   * - S3
     - No configuration of kind analog covers the drawn arrays, so the extracted rows
       could pass on schematics.
     - serious
     - Not built yet: the arrays are not drawn. settle and model_dnl must then take the
       extracted netlists from configurations of kind analog for xy_array and zf_array,
       and fail when these are missing.
     - signoff/pending (the array layouts and a1_settle on extracted arrays)
