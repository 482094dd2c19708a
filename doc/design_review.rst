Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and
the plan. A second review of the plan added cases S1 to S3, and a third, of the built
circuit and the plan for the corners and layout work, added F1 to F7 and P1 to P5, and a
fourth, of the circuit with its arrays drawn, added F8 to F13. A fifth, of the plan for
the analog output and the changeover shifters, added Q1 to Q5. Each row gives the failing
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
     - ls_up (off_on_v); powerup in both orders at slow and fast (see P3 and P4)
   * - S1
     - A zero search with alterparam and reset could redraw the mismatch at every step,
       which understates sigma.
     - serious
     - Each step is an ngspice process of its own that loads the sample's header and
       seed; each prints a probe MIM unit of the step deck's own, and a changed draw fails
       the sample.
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
     - Both arrays are drawn, with configurations of kind analog of their own
       (signoff/xy_array.toml, signoff/zf_array.toml), and signoff/albite.toml names
       their layouts, so every bench there simulates the extracted netlists. model_dnl is
       not built yet.
     - xy_array and zf_array (DRC, LVS, extraction, coupling rows); settle and a1_loop on
       the extracted arrays
   * - F1
     - A conversion cost about 4 minutes of one core at typical and 17 at slow_cold, and CI
       about 420 core-minutes, so it cannot finish in 2 hours on a 2-core machine.
     - serious
     - KLU and trtol 7 in the transient decks. The shifters' transistors are 87% of the
       cost (a measurement with behavioural shifters took 26 s); a shared timing block with
       window-gated latches doubled the time points at each edge and was dropped; shifters
       of 11 MOS instead of 15 cut a conversion from 213 s to 166 s. A largest step of
       10 ns in convert, zero and powerup, where 2 ns had set more than half of the time
       points, cut vector 2 at typical from 207 s to 120 s, and the zero search takes four
       runs a sample instead of five, and then three. Clean-clone runs of .ci/run took
       170.5, 197.7 and 165.7 core-minutes with nothing in the circuits changed, and 186.9
       and 166.8 with the model, logic and flow benches added. Those runs missed the 150
       aimed at, the 180 allowed in two of them, and 2 minutes a conversion in CI (2.65 to
       3.3 minutes on average, eight runs sharing the machine). With the 30 shifters of F8,
       a clean clone of commit 0083864 took 135.9 core-minutes and 2.0 minutes a
       conversion, and one of fa8b499 50 minutes before it 152.0 (the arrays'
       configurations left out) and 2.4 minutes a conversion; both stay open in
       signoff/pending until more runs show the figure under 150 on other machines.
     - doc/failures.md (attempts and times); signoff/pending (convert_cost, ci_cost); the
       core-minutes that .ci/run prints
   * - F2
     - Every bench drove the shifter inputs from ideal bridges, while XNOPEN is
       common-gate and sinks its current through the logic's output cell.
     - moderate
     - The ls_up bench drives both input polarities through sg13g2_buf_2 from the kit's
       netlist on VDDD, at every corner. This raised the closing delay to 22.0 ns at
       slow_cold, so the closing RC was retuned, and again in the 11-MOS shifters. The
       whole-circuit decks keep their bridges behind 1.4 kohm, the buffer's output
       resistance at the slow corner.
     - ls_up: open before close 6.1 ns, early before late 4.3 ns, hold before top gate
       4.5 ns (all at fast), delay 18.8 ns (slow); the six crossings in doc/crossings.md
   * - F3
     - The zero search ended at a 1/16 LSB step, so the sigma it gave was the quantisation.
     - moderate
     - Four halvings of a +-0.125 LSB bracket give 1/64 LSB, printed as step_lsb beside
       code_lsb; the bracket widens only when the search ends on its edge. The first cut
       took five halvings of +-0.25 LSB; every sample since has landed within 3/128 LSB.
       The solver's tolerance is about the same size, so finer steps would not measure
       more.
     - zero, tests/test_zero.py; signoff/pending (zero_resolution)
   * - F4
     - ``make convert VECTOR=2`` printed the code among thirty lines and stopped with
       Error 1, because signoff sim exits non-zero while model_agreement is unmeasured.
     - minor
     - The deck prints one line with the vector, the code, the ideal and the error, and the
       make target prints that line and exits 0 once the conversion has run.
     - make convert
   * - F5
     - No transistor run converted under mismatch, so the budget's capacitor share at
       3 sigma rested on the budget alone.
     - moderate
     - ``make mismatch-record`` converts vectors 2 and 5 at typical under 8 fixed seeds,
       and ``make model-records`` converts the same vectors, the eight vectors and a grid
       under 1,000 capacitor draws on the model with the extracted values.
     - doc/records.md: every transistor sample read 126 and -125 (0.25 LSB). The model
       read 126 in every draw and -125 in 999 (-124 once); its 3-sigma edge spread
       matches the budget's capacitor terms within 0.01 LSB (0.21 LSB at vector 2)
   * - F6
     - The first transitions around zero were measured only at the sign threshold, so an
       offset of the LSB trials alone would go unseen.
     - moderate
     - ``make transitions-record`` finds the +0/+1 and -1/-0 transitions at x = y = 1 by a
       search of whole conversions at typical, and the model finds them at the same
       parameters.
     - doc/records.md: +0.4922 and -0.4766 LSB on the transistors (1/64 LSB step),
       +0.4650 and -0.5127 LSB on the model
   * - F7
     - bias_supply read 0 uA at every corner, because the bias cell has no branch on VDDA.
     - minor
     - The row is replaced by the IBIAS pin voltage at 10 uA (at most 2.0 V, so the source
       keeps 1 V at VDDA = 3.0 V) and by each output's current at 2.5 V on its pin.
     - bias: pin 1.09 to 1.26 V, outputs 9.88 to 9.90 uA at 2.5 V
   * - F8
     - The core had one level shifter a gate, 5 ls_up and 42 ls_up_late, although the two
       gates of each changeover pair (XI/XC and YC/YO of each xy bit, ZR/ZS of each Cz
       element, FC/FO) are complementary in every state, reset and a refused conversion
       included. The shifters were most of a conversion's cost.
     - serious
     - ls_co drives both gates of a pair from one input: one latch, one RC whose two sense
       thresholds (about 0.35 and 0.6 VDDA) give the opening and the closing side on
       either edge, late timing, and the idle side (B) closed while VDDD is absent. 30
       shifters (5 ls_up, 8 ls_up_late, 17 ls_co) and 30 switch outputs of the logic
       replace 47. A conversion of vector 2 cost 0.78 to 0.88 of the 47-shifter circuit's
       in two sittings (doc/failures.md). Starting the runs at a DC point with the supplies
       up, and ls_co on the xy top gates for fewer distinct instants, were measured and not
       kept.
     - ls_co at the four corners (narrowest: A-to-B 6.48 ns and B-to-A 6.67 ns at
       slow_cold, early-late 4.14 ns at fast, delay 19.36 ns at slow) and at the six
       crossings (doc/crossings.md); logic (30 outputs, 1491 conversions) and flow (30
       switch outputs on sg13g2_buf_2); every whole-circuit row in CI. Open:
       powerup_input_current (42.0 uA into VCM at fast, doc/failures.md)
   * - F9
     - The convert deck held its eight vectors in a table and its post script looked the
       vector up, so no other input could be converted.
     - moderate
     - The deck takes the sign and magnitude of x, y and VIN - VCM as parameters, with the
       eight vectors as presets, and prints them on its conversion line; the post script
       reads them from the run. ``make convert X=-7 Y=3 VIN=1.2`` converts any input, and an
       input out of range stops with its reason before any simulation.
     - make convert (tests/test_convert.py for the input check); the fresh-clone runs named
       in the README
   * - F10
     - No text of this finding is held in the plan, the reviews or the project's records,
       so nothing was changed for it.
     - n/a
     - none
     - none
   * - F11
     - The zero rows ran at typical only, so the untrimmed offset at slow and slow_cold was
       measured nowhere.
     - moderate
     - ``make zero-slow-record`` runs the 16 fixed-seed zero samples at slow and slow_cold,
       outside CI, against the specification's zero limits.
     - doc/records.md: mean -0.0391 LSB and sigma 0.0099 LSB at slow, -0.0029 and 0.0094 LSB
       at slow_cold (commit 0083864)
   * - F12
     - With VDDD up and VDDA absent, the shifters passed 21 to 31 uA from VDDD into the
       VDDA pin, and a floating VDDA would rise.
     - moderate
     - powerup prints the current that VDDD drives into the VDDA pin (vdda_pin_ua), and the
       datasheet states it with the power-up condition. With 30 shifters only the reset
       state's four high inputs (Sres, Szf, the hold and Sc) feed it, where 21 fed it before.
     - powerup, order 2: 1.9 uA (slow), 5.6 uA (fast); doc/datasheet.md, Power-up
   * - F13
     - On a fresh clone ``make convert VECTOR=2`` stopped at once, because the layouts that
       signoff/albite.toml names had not been built.
     - moderate
     - The convert target builds the logic, both layouts and the model before it
       simulates.
     - make convert VECTOR=2 on a fresh clone with an empty HOME (README)
   * - P1
     - The cost plan could not close within 150 core-minutes.
     - serious
     - As F1. The crossings pass runs outside CI (make crossings), the power-up rows run at
       slow and fast only, and the layout fault reruns only an extraction.
     - signoff/pending (ci_cost); doc/crossings.md
   * - P2
     - Sf, Sb and the xy top gates opened from the same early flavour, so a top gate could
       leave SN floating while Sf still stored O1.
     - serious
     - The xy top gates take the late flavour. ls_up prints the margin from the hold's full
       opening to the widest top gate's first movement.
     - ls_up (ls_hold_top, 4.5 ns at fast); one conversion with the hold drive 1 ns late
       (vector 6 at typical read 1, its ideal 0.75, as without the skew; a 1 ns lossless
       line delayed HOLD behind its bridge in a copy of the bench)
   * - P3
     - The power-up bench raised the inputs before VDDA, the case R8 forbids.
     - serious
     - The inputs ramp with VDDA in both orders, and each current is judged only while the
       other supply is absent.
     - powerup: inputs at most 7.7 uA (slow) and 42.0 uA (fast) while VDDD is absent, the
       second over the project's 10 uA since the changeover shifters power up on their idle
       side (F8; 0.58 and 1.21 uA with 47 single shifters)
   * - P4
     - The bridges drove the shifter inputs to the VDDD parameter, not the VDDD node, so
       VDDD could never be absent.
     - moderate
     - In powerup each drive passes sg13g2_buf_2 on the VDDD node, with RST_N low until
       VDDD is up. With VDDA absent, every input that the reset state holds high passes
       a current into the VDDA well through its shifter, which the row bounds at 50 uA:
       21 uA (slow) to 31 uA (fast) in all with 47 single shifters, of which 21 inputs were
       high in reset, and 3.8 to 6.4 uA with the 30 shifters of F8, of which 4 are.
     - powerup: VDDD current, and the sign at x = y = 1 right in both orders at slow and fast
   * - P5
     - zero read the mismatch draw by device names inside the arrays, which extraction
       renumbers.
     - moderate
     - The step deck owns a probe MIM unit and checks its draw; no figure names a device
       inside an array.
     - zero on the extracted arrays (16 samples at typical in CI, mean -0.0078 LSB)
   * - Q1
     - At z = -126 (vector 3) P1 is sampled at VCM + 0.984 V and then joins the island at
       VCM, so its stray hands its charge to Ch and AOUT = VCM - (Va - VCM)(1 + Cp1/Ch):
       10 to 35 fF on 2 pF would be 0.6 to 2.2 LSB.
     - serious
     - P1 is the MIM's top plate with the smallest gates that still settle Ch in the DA
       half clock, P2's sample gate opens first, and Ch is 5.5 pF for Cp1 of about
       4.1 fF (0.075%). The inverter's gain error has its own row in sh.
     - sh (sh_inverter_gain at +-0.992 V: -0.138 LSB at fast and at the crossing
       ss_passives_bcs, the worst); convert (aout_error) on vectors 3 and 7, 0.40 LSB at
       worst (vector 3, slow)
   * - Q2
     - Storing only in the DA half clock, A3 could not bring AOUT back from a full-scale
       code to VCM + Vos, and the residue would enter the next AOUT.
     - serious
     - A3 stores for the whole DONE clock, from the DONE rising edge, and AOUT is valid
       until that edge. The store is a pair of equal capacitors and gates, so their charge
       is common mode.
     - sh: the store from -0.992 V before a +0.992 V hold and the reverse (sh_store_settle,
       0.029 LSB at worst, slow); the logic bench checks the store in every conversion
   * - Q3
     - AOUT was read 300 ns after the hold closed, during A3's slew, and the block rows
       allowed 0.85 LSB against the 0.5 LSB row.
     - serious
     - convert reads AOUT 1 us after the hold's gate closes (13.02 us), and the 0.5 LSB is
       split: DA ratios 0.1, settling and A3's gain 0.1, inverter gain 0.15, offset,
       injection and droop 0.15. sh's rows follow the split.
     - convert (aout_error, vectors 2, 3, 6 and 7, every corner: 0.40 LSB at worst, of
       which about 0.18 LSB is DA settling at slow, over its 0.1 LSB share, see the
       datasheet's analog output); sh
   * - Q4
     - The cost plan gave 2.2 minutes a conversion, a fifth less per simulated microsecond
       than the circuit cost, while the S/H adds shifters and A3.
     - serious
     - AOUT is read on four vectors a corner (2, 3, 6, 7) and the others still end after
       DONE; sh covers the S/H's range at every corner.
     - the core-minutes that .ci/run prints: 133.2 and 164.5 on clean clones of 4f1d6f1
       and bcc0112, with a conversion at 2.44 and 2.76 minutes in the second; over the
       150 aimed at, so signoff/pending keeps convert_cost and ci_cost
   * - Q5
     - After a code of +-126, AOUT's 100 kohm load returned to VCM would drive about
       10 uA through VCM's 100 ohm source, moving VCM by 1 mV (1.9 LSB at x = 15, y = 1)
       for the next conversion.
     - serious
     - AOUT's load returns to a 1.5 V source of its own in every deck, never to the VCM
       pin, and the datasheet's application note says so.
     - the AOUT load in albite_bench.inc (convert, zero, settle), powerup, a1_config.inc
       and sh
