# Design failures

Each entry is a failure met while building the converter, with its cause and the fix that
went in.

## Co-simulated logic hung ngspice

- Seen: the first whole-circuit deck never left the initial transient point. Bisecting the
  sequencer down to constant outputs showed that it hung whenever one of output bits 25 to
  31 of the 57-bit vector was set, and that bits above 31 never reached SPICE at all.
- Cause: ngspice's Icarus shim keeps one 32-bit word (aval, bval) for each port, so a
  port wider than 32 bits is cut, and the shim waits for bits that it cannot deliver.
- Fix: the co-simulation wrapper passes the outputs in two ports of 25 and 32 bits, in
  declared order. A port of the wrapper must never be wider than 32 bits.

## The logic went dead after a reset

- Seen: the first zero bench searched the sign decision with alterparam and reset in one
  ngspice run. Every step after the first read the same sign, and the log said
  "mismatched XSPICE/co-simulator input counts: 13/0".
- Cause: reset reloads the circuit, and d_cosim's Icarus instance comes back without
  ports, so the sequencer no longer runs.
- Fix: the zero bench is a command (benches/zero.py) that runs each step as an ngspice
  process of its own. Each process loads the sample's header, so the seed and with it the
  mismatch draw are the same in every step, and every step prints the capacitance of a
  probe MIM unit of the step deck's own, so that a changed draw stops the sample.

## Comparisons in the control language wrote files

- Seen: the first zero search stopped after one step with a wrong bracket.
- Cause: in ngspice's control language, `>` and `<` in a `let` line redirect output
  to a file, so `let positive = level > vddd_level` assigned the level and wrote a file.
- Fix: the decks compare with `gt`, `lt` and `ne`.

## A logic input and a switch gate shared a node

- Seen: while writing albite_core, the port RES (the logic-level input) and the internal
  gate net res would have been one node.
- Cause: ngspice node names are not case sensitive.
- Fix: every gate net inside albite_core carries the prefix g_ (g_res, g_res_b).

## A longer time step upset the co-simulated logic

- Seen: with the transient's largest step raised from 2 ns to 10 ns to save time, DONE
  rose one clock early and the code was wrong.
- Cause: the same as the skipped trial bits below. With the bridges' single threshold in
  place, 10 ns steps convert correctly, but they save no time, so the decks keep 2 ns.
- Fix: see below.

## The sequencer skipped trial bits

- Seen: at typical, vector 5 read -126 and DONE rose at 10 us instead of 11 us. Vector 6
  finished at 9 us. Tracing the clamp drive showed BIT1 and BIT0 missing.
- Cause: the input bridges had two thresholds (0.35 and 0.65 VDDD) and report the unknown
  state between them. When a time point fell inside a 2 ns clock edge, Icarus saw 0 to x
  and then x to 1, which are two rising edges, and the state machine stepped twice.
- Fix: the input bridges have one threshold at VDDD/2, so an input never passes through
  the unknown state.

## A1's loop bench found no operating point

- Seen: with all ten configurations in one deck, the operating point failed at the slow
  and fast corners and ngspice fell back to a transient one. O1 then sat at 2.6 V in the
  charge-balance configuration, and the gain read 66.4 dB instead of about 100 dB.
- Cause: each configuration leaves some nodes reached only by capacitors and open
  switches, whose level only junction leakage sets. Ten such circuits in one matrix
  defeated gmin and source stepping, and reset_x1_y1 alone still failed at the fast
  corner.
- Fix: a1_loop runs each configuration as an ngspice process of its own, with 1e11 ohm
  from every node to ground (option rshunt), and fails any run that needed the transient
  fallback. The shunt loads O1's output resistance, so the gain reads about 3 dB low.

## A conversion cost twice its budget

- Seen: one conversion (vector 2) took 305 s of one core at typical and far longer at
  -40 C, against 2 minutes a conversion in the cost plan, so CI needed about 420
  core-minutes.
- Cause: the 47 level shifters. A measurement run with each shifter replaced by a
  behavioural source (never part of the design) converted the same vector in 26 s, so
  their transistors are about 87% of the cost. Every kit MOS is evaluated at every Newton
  iteration, and ngspice runs about 3.5 iterations a time point.
- Attempts, all on vector 2 at typical with other runs sharing the machine:
  - KLU solver (`.option klu` in the transient decks, never in [spice], because it
    breaks .noise): 312 s against 305 s at typical. Kept, since it removes the -40 C
    pivoting that had cost 872 s there.
  - trtol back to 7, ngspice's default for analog circuits (`set xtrtol=7`; XSPICE lowers
    trtol to 1 whenever event devices are present): 204 s, 9674 accepted time points
    instead of 13449, the same code. Kept; reltol stays at 1e-4.
  - Largest step 10 ns on top of that: 193 s. The time points fell to 5639, but each took
    4.6 iterations. Not kept.
  - Timing built once: a shared block took CLK into VDDA and opened two windows after each
    clock edge, LATE and CLOSE, through three RC stages. Each shifter became a latch whose
    pull-downs conduct only inside its window (12 and 13 MOS against 15 and two or three
    resistors). Every ls_up row held at the four corners and two crossings (margins 5.2
    to 8.5 ns and 3.5 to 5.5 ns, delay at most 19 ns), but every clock edge cost about
    800 time points instead of 400 to 500, and the conversion took 406 s against 204 s
    with the same options. Not kept.
  - MIM capacitors in place of the two MOS gate capacitors of each shifter, nothing else
    changed: the MIM does not track the transistors over the corners, and with the buffer
    cell driving the input the early-late margin fell to 2.4 ns at fast and the delay rose
    to 22.8 ns at slow_cold. Not kept in this form.
  - Shifters of 11 MOS instead of 15: the latch's own pull-up feeds the delay through
    rppd alone, the delay capacitor is a 38 fF MIM, and the keep and preset devices are
    gone (the resistors and the delay capacitance land the latch open at power-up). Every
    ls_up row holds at the four corners and the six crossings. The conversion took 166 s
    against 213 s for the cell before, on the extracted arrays. Kept.
  - Largest step 10 ns again, on the 11-MOS shifters and the extracted arrays (vector 2,
    typical, four runs sharing the machine): 120 s against 207 s, 5711 accepted time points
    instead of 9731 and 25571 iterations instead of 33393. Between the clock edges the
    2 ns ceiling, not the error control, had set the step: 5269 of the 9731 points were
    2 ns steps. Every code of vectors 1 to 8 at the four corners came out as before, the
    supply currents at typical within 0.01 uA, both power-up orders at fast within 1%,
    and the first two zero samples took the same decision at every step. Kept in
    convert, zero and powerup; settle keeps 1 ns steps for its settling times.
  - The zero search's first bracket narrowed from +-0.25 to +-0.125 LSB, five times the
    widest offset landed so far, with one halving fewer and one widening more: the same
    1/64 LSB step in four runs instead of five, and a reach of 3.6 LSB instead of 3.2.
  - Two further ways were measured and not kept: trapezoidal integration (105 s with the
    10 ns step), because the kit's MOS models often stop with 'timestep too small'
    without gear; and a 20 ns step (108 s), which saves a tenth more but leaves fewer
    than 20 steps in A1's settling (373 ns to 0.5 LSB at slow) wherever the error
    control does not cut the step itself.
  - A zero step (3 us, typical, two runs sharing the machine) gained little from the
    larger step, 47.5 s at 10 ns and 48.5 s at 20 ns: of its 1796 time points, 469 fall in the first microsecond, while the supplies
    ramp, and 276 to 321 at each of its four clock edges.
  - The zero search's first bracket narrowed again, to +-1/16 LSB with three halvings,
    which keeps the 1/64 LSB step in three runs a sample instead of four. The widest
    sample landed so far is 3/128 LSB, and a sample beyond the bracket's last tried point
    (3/64 LSB) widens it, four times at most, out to 3.7 LSB. Samples 1 and 2 at typical
    took the same decisions as before (`signoff sim signoff/albite.toml zero --corner
    typical --samples 2`, 52 to 58 s a run). Kept.
  - Faster supply ramps in a zero step (0.2 us instead of 0.5 us, VDDD from 0.05 to
    0.25 us, everything else as before; sample 1, first step, typical, two runs sharing
    the machine): 2439 time points and 52.0 s against 2446 and 50.2 s, with the same
    decision. The points of the power-up follow the devices turning on, not the ramp's
    length. Not kept.
  - One ls_co a changeover pair (47 shifters become 30: 34 shifters of 11 MOS become 17
    cells of 16 MOS, one latch and one RC a pair). Measured in two sittings, each of
    four runs sharing the machine, one thread each, vector 2 on the extracted arrays,
    commit 9590213 (47 shifters) against commit b7ae308 (30), user plus system time of
    `signoff sim signoff/albite.toml convert --at vector=2`:
    typical 124.7 s and 97.2 s (ratio 0.78), fast 127.2 s and 112.0 s (0.88) in the first;
    typical 157.7 s and 132.1 s (0.84), fast 181.5 s and 151.5 s (0.83) in the second, the
    machine itself slower by a fifth between them. The time points hardly change (5711 and
    5621 at typical, 6007 and 6110 at fast): the saving is in the device evaluations of
    each point. Every code read 126, as before. Kept.
  - Starting nearer the work: the supplies, references and inputs at their final levels
    from a DC operating point, reset released at 0.05 us and the first clock edge at
    0.2 us, 0.8 us earlier than before. The operating point failed until `.option
    rshunt=1e12` was added (the capacitor-only nodes of the arrays again), and then, in
    one sitting of six runs: typical 152.4 s against 147.4 s for the same circuit with its
    0 V start, 5544 time points against 5621, because the first 20 ns after the
    operating point took 130 points and each clock edge still costs what it cost; at fast
    the run stopped with 'timestep too small' at 0.36 us. Not kept.
  - Fewer distinct switching instants at each edge: the xy top gates driven by ls_co (one
    side left unloaded) instead of ls_up_late, so that every late opening and closing
    comes from one cell. In the same sitting of six runs: typical 144.4 s against 147.4 s
    (5566 time points against 5621), fast 162.5 s against 155.8 s (6032 against 6110),
    code 126 in both. The openings of ls_up_late and ls_co already lie within half a
    nanosecond of each other, and the error control's points at each edge follow the
    circuit's response to the switching more than the count of instants. Not kept.
- Best figure: 97.2 s at typical and 112.0 s at fast (vector 2, extracted arrays, 30
  shifters, four runs sharing the machine), against 120 s at typical for the 47-shifter
  circuit in an earlier sitting. Before the 30 shifters: 120 s at typical (vector 2, extracted arrays, four runs sharing the machine).
  In CI, with eight runs sharing the machine, a conversion took 2.65 minutes on average
  and .ci/run 170.5 core-minutes; a second clean-clone run of the same circuits and
  benches took 3.3 minutes a conversion and 197.7 core-minutes. Both miss the 150 aimed
  at, and the second the 180 allowed.

## The buffer cell slowed the shifters

- Seen: with each shifter input driven by sg13g2_buf_2 from the kit's netlist instead of
  an ideal bridge, the closing delay at slow_cold rose from 18.3 ns to 22.0 ns, past the
  20 ns of ls_up_delay.
- Cause: XNOPEN is common-gate, so its current flows through the buffer, and XNCLOSE's
  gate is charged by it. At 1.08 V, ss and -40 C the buffer's output is slow into that load.
- Fix: the closing RC went from about 43 kohm to 36 kohm (rppd 46 um, rhigh 4.2 um), which
  gave 19.8 ns at slow_cold. That left the open-to-close margin at 4.1 ns at one crossing
  (ss, -40 C, bcs resistors; doc/crossings.md), because rhigh spreads by 25% over the
  corners. The 11-MOS shifters delay through rppd alone, and read 18.8 ns at slow and at
  least 5.6 ns of margin at every corner and crossing. The whole-circuit decks keep their
  bridges behind 1.4 kohm, the buffer's output resistance at the slow corner.

## A window switch flipped its latch by charge sharing

- Seen: in the shared-timing attempt above, every shifter closed about 1 ns after its input
  rose instead of in its window.
- Cause: the enable device sat between the input device and ground. While it was off, the
  node between them was left at 0 V, and when the input device turned on that node took
  charge from OPEN, enough to flip the latch.
- Fix: the enable device was moved to the latch side, so the node between is charged from
  OPEN during each window. The attempt was later dropped for its cost.

## A latch held one state only dynamically

- Seen: in the same attempt, a late shifter sat with OPEN at 1.2 V and CLOSED at 3.2 V,
  half on, before the first clock edge.
- Cause: with its pull-down gated by a window, nothing held OPEN low in the closed state
  between windows, and leakage set it.
- Fix: a weak NMOS on OPEN, gated by CLOSED, made the latch static.

## The power-up bench's first measures failed

- Seen: `meas tran ... max abs(i(vin_pin))` stopped the power-up run with "no such vector".
- Cause: ngspice's measure takes a vector, not an expression, and a foreach variable in
  `${pin}` form is not expanded inside a vector name.
- Fix: the bench measures the maximum and the minimum of each current and takes the larger
  magnitude.

## The zero search ran with dead logic

- Seen: in a clone whose path held capital letters, every zero run read DEC low, the
  search widened out to 3.2 LSB and the sample failed after 18 runs of 10 s instead of 5
  of about a minute. The log said "mismatched XSPICE/co-simulator input counts: 13/0".
- Cause: ngspice lowers the case of a deck's text, the quoted d_cosim path too, so Icarus
  found no file, and the logic came up without ports while the analog part ran on.
  signoff's own decks link the logic into the run folder; zero.py wrote the absolute path.
- Fix: zero.py links the logic into each step's folder under a lower-case name, and
  run_deck fails any run whose co-simulated logic came up without its ports.

## The first changeover shifter missed open-before-close at one crossing

- Seen: the first cut of ls_co met every row at the four corners, but at the crossing of
  ss, -40 C, 3.3 V and bcs passives the margin from the last opening gate to the first
  closing one read 4.99 ns against 5 ns (A-to-B 5.05 ns, B-to-A 5.07 ns), while the delay
  read 18.9 ns against 20 ns at slow.
- Cause: ls_co must open after the early shifters and before ls_up closes, and close after
  ls_up_late opens, so its edges sit inside a window that ls_up leaves about 5.2 ns wide at
  that crossing. Its opening on IN falling also ran 1.4 ns behind the rising one at slow,
  because the latch's 1 um pull-up drove the delay resistor.
- Attempts: sense inverters resized for thresholds further apart (sense A's NMOS 4 um
  wide and its PMOS 0.8 um long, sense B's PMOS 8 um wide and its NMOS 1 um long) gave
  9.3 ns of A-to-B margin at that crossing but 25.7 ns of delay at slow; the same with a 200 um delay resistor gave 18.5 ns
  of delay but opened too early (2.3 ns after the early shifters at fast, against 3 ns).
  The first cut's thresholds with a 315 um resistor gave 20.05 ns of delay at slow.
- Fix: the first cut's thresholds (0.35 and 0.615 VDDA at typical, by a DC sweep of the
  sense inverters), the latch pull-up doubled to 2 um with XNCLOSE at 10 um, the opening
  drivers 1.4 times wider, and a 305 um delay resistor. Every ls_co row is met at the four
  corners and the six crossings (doc/crossings.md); the narrowest margins are 5.11 ns open
  before close at that crossing and a 19.36 ns delay at slow.

## The changeover shifters draw VCM at power-up

- Seen: in powerup with VDDA and the inputs ramping and VDDD absent (order 1), the largest
  current into VCM read 42.0 uA at fast and 7.7 uA at slow, against the 10 uA of
  powerup_input_current; with 47 single shifters it had read 1.21 and 0.58 uA.
- Cause: a changeover shifter powers up on its idle side, so the B gates of every Cx, Cy
  and CF bottom close onto VCM. Until VDDA passes about 0.75 V no gate conducts, the
  latch and its delay node sit near half of VDDA, and the bottom plates float at about
  0.05 V while VCM, lagging its ramp, reaches 0.24 V. Then the latch resolves, the B drive
  rises by about 0.37 V in 15 ns, and the bottom plates (with the top plates that follow
  them) step from about 0.05 V to VCM through the closing gates. A copy of the bench that
  also saved the Cx bit 3, Cy bit 3 and CF bottoms (fast, order 1, commit e69592d) showed
  them at 0.05, 0.04 and 0.05 V just before the step and at 0.19, 0.18 and 0.17 V 20 ns
  after it. The
  gates cannot close earlier, since no transistor drives them below about 0.7 V of VDDA,
  and VCM is then already up.
- Attempt 1: a 3 um by 3 um MIM from SENSE_B to VSS, to hold B's driver on from the start of
  the ramp, lowered the peak to 35.9 uA and raised the delay at slow to 19.87 ns. Not kept.
- Why the cell alone cannot close the gate gently: a closing gate draws about C dV/dt from
  VCM, where C is about 2.2 pF for the nine pairs that close onto VCM and dV/dt is the
  slope of B once its transmission gate conducts (the bottom plate follows B less one
  threshold). B can only rise through XPB, and at ff, -40 C the kit's hv PMOS passes
  1 uA at 0.61 V of gate drive while the hv NMOS of a bit-3 gate passes 1 uA at 0.55 V (a
  DC sweep of each at 0.2 V drain). So whenever B's driver turns on, the gate below it
  already conducts, and B steps to VDDA in a few nanoseconds instead of following the
  ramp. To stay within 10 uA, B must rise no faster than about 3 V/us at power-up and in
  a few nanoseconds in operation.
- The next two attempts fed XPB from a node VB of its own, so that B rises with VB. Each ran
  order 1 of powerup cut to its first 2.01 us (the row's whole window), on the extracted
  arrays of commit 4e3c0d0, with the candidate cell in all 17 changeover shifters, and
  the ls_co bench at the four corners.
- Attempt 2: VB from VDDA through 100 kohm of rppd, with a 1 pF MIM to VSS in each cell
  (100 ns). Power-up met the row at 5.59 uA at fast and 3.51 uA at slow. The ls_co bench
  failed: each B closing shares its charge with the MIM and VB droops by about 0.55 V,
  then recovers through the resistor, so 160 ns after the edge the cell still draws
  2.7 uA against the 100 nA of ls_co_idle, B sits 0.43 to 0.57 V below its closed level
  (ls_co_vddd_absent_b allows 0.3 V), and at slow and slow_cold B never reached 90% of
  VDDA before the first edge, so no margin was measured. The recharge current 160 ns
  after an edge is V C_B exp(-t/tau)/tau whatever the MIM, so a linear RC slow enough for
  power-up cannot also recover within the bench's idle window. Not kept.
- Attempt 3: VB from VDDA through a long PMOS with its gate at VSS, weak at low VDDA and
  strong at 3 V, with the same 1 pF MIM. At slow the peak read 9.13 uA (1 um by 2 um),
  13.44 uA (1 um by 5 um), 11.57 uA (2 um by 1 um) and 25.87 uA (1 um by 10 um); at fast
  the 1 um by 5 um device read 13.59 uA, and the other three runs at fast were stopped
  after more than three minutes without finishing. VB itself now lags until the PMOS
  turns on and then catches up in a step. Not kept.
- A run with an ideal 10 kohm and 10 pF in the deck as one VB rail for the nine pairs that
  close onto VCM (not a design, since the resistors and capacitor were ideal) read
  6.49 uA at fast and 3.52 uA at slow. A shared soft rail of about 100 ns, with a bypass
  that closes once the rail has caught up with VDDA so that it recovers quickly in
  operation, is the fix that these runs point to. It needs a block of its own, a VB port
  on ls_co and a bench of its own, and it is left for later.
- Open: powerup_input_current stays in signoff/pending with its figure after three attempts.

## The zero record gave nothing at slow_cold

- Seen: the first run of `make zero-slow-record` failed all 16 samples at slow_cold with
  "the operating point needed ngspice's transient fallback"; the 16 at slow were met.
- Cause: every zero step starts from 0 V supplies, and at -40 C the matrix at t = 0 is
  singular at the floating top plate xtop3, as in convert and settle. The deck runner
  refused the fallback in every run, a guard written for a1_loop, whose AC figures
  depend on the operating point it finds.
- Fix: the runner accepts a finished fallback only when the caller says that the deck
  starts from 0 V supplies, and the zero bench, which does, prints how many of its steps
  needed it (transient_op_runs). a1_loop still refuses it. The second run met both rows
  at both corners (doc/records.md).


## Ch did not settle through the smallest P1 gate

- Seen: in the first cut of a3_sh, with P1's sample gate at the smallest size (NMOS
  0.5 um, PMOS 0.8 um) and Ch at 4 pF, AOUT carried a 3.9 mV residue at ss, 125 C: Ch had
  not followed P2's 1 V move within the DA half clock.
- Cause: near 2.5 V at ss, 125 C both devices of the smallest gate conduct weakly, and its
  resistance against 4 pF left part of the step unsettled at the end of the half clock.
- Fix: P1's sample gate is NMOS 1 um and PMOS 1.6 um (about 8 kohm at 2.5 V, ss 125 C),
  P2's is 4 and 6 um, and the two hold gates on P1 shrink to 0.3 and 0.5 um, since they
  sit inside A3's loop. P1's stray grows with its gate, so Ch grows to 5.5 pF to keep
  Cp1/Ch near 0.08%. The sh bench then read a store and hold residue of at most
  0.025 LSB at every corner.

## A3's loop gain read 7 dB high with the stimulus on VCM

- Seen: A3's DC gain taken as in a2_loop, INN/(INP - INN) with the AC stimulus on VCM,
  read about 7 dB above a broken-loop check on a scratch copy of the cell.
- Cause: a stimulus on VCM moves both inputs of A3 through the store pair, so the pair's
  common-mode response adds to the differential one at low frequency.
- Fix: sh takes A3's gain from the transient, from VCM to either full scale with INP held
  by its store capacitor, which is the gain that the hold sees. It agrees with the
  broken-loop check (73 to 76 dB). The phase margin was left to the AC run at first,
  with the store figure about 3 deg high against the broken loop; the entry on the
  store's margin at ff_hot_low below shows why that was not enough.

## The model's A3 block run had no operating point with P1's gate open

- Seen: the first A3 block deck of the model parameters stopped with "the operating point
  needed ngspice's transient fallback".
- Cause: with P1's sample gate open, P1 is reached only by capacitors and off gates.
- Fix: the deck puts 1e11 ohm on every node (.option rshunt), as a1_loop does; at 10 kHz
  it is about 40 times P1's stray reactance and adds only a real part.

## A3's store margin was below 60 deg at ff_hot_low

- Seen: at the crossing ff_hot_low (ff, VDDA 3.0 V, 125 C, bcs passives) sh read
  60.7 deg for the store, a figure that its own note put about 3 deg high. Broken
  exactly, the store had 58.0 deg there and both holds 63.2 deg.
- Cause: the return ratio with the stimulus on VCM moved both inputs of A3, and the
  share that reached INN through the island was taken out only approximately. The store's
  feedback runs through the INN gate into the 1 pF store capacitor, and at ff, 125 C that
  lag met a weaker output stage and bcs passives, against an 18 kohm nulling resistor.
- Fix: sh breaks the loop in a copy of the cell (a3_sh_open), between AOUT and the
  switches, and takes Middlebrook's double injection there. The same run checks the
  copy's closed loop against the cell's and gives no margin when they differ. The nulling
  resistor grows to about 33 kohm, which brings its zero near 5 MHz, so the store has at
  least 67.9 deg and the holds at least 73.5 deg at the corners and crossings, with Cc,
  the bandwidth and the other sh figures nearly unchanged.

## The sample-and-hold raised the cost of every whole-circuit run

- Seen: .ci/run on clean clones of the circuits with the S/H read 133.2, 164.5 and
  194.8 core-minutes within two hours (commits 4f1d6f1, bcc0112 and 76df558, the last two
  the same code), the last over the 180 allowed. A conversion took 2.44 to 3.05 minutes
  on average against the 2.2 of the cost plan.
- Cause: the machine's own speed moved the figure by nearly half. In one sitting, with
  four runs sharing the machine, vector 1 took 2.45 and 2.39 minutes at typical and slow
  with the S/H, against 2.20 and 2.01 at commit 8c59383 without it: its five shifters,
  A3 and gates are evaluated at every time point of every whole-circuit run, although
  they act only in the DONE clock and after it.
- Open: no lever of the cost plan pays for them yet, since the five shifters cannot share
  (the store, both sample gates and both holds each need their own instant), and reading
  AOUT needs 1.7 us more on four vectors a corner. convert_cost and ci_cost stay in
  signoff/pending with these figures.

## The op-amp layouts failed DRC and LVS at first

- Seen: the first a1_ota drawing had Metal1 pieces under 0.09 um2 (a gate pad and the
  contact strips of 0.4 um devices), n-well errors (NW.b1, NBL.c, NBL.d) between PMOS
  groups that are all on VDDA, and 258 nets in LVS. a2_cmp's first drawing, with the
  generator's own guard ring and gate contacts on one side only, failed pSD.i, pSD.i1,
  pSD.j and pSD.j1 (38 and 20 hits), and later M2.d, M3.c1, M3.d and M1.c1.
- Cause: the kit's deck treats separate n-wells as separate nets; the Via3 at the foot of
  each Metal4 riser was left out; the generator's ring sits 0.32 um from the gate ends of a
  thick-oxide device; merged buses of one net dropped a piece and left bare Via2s; a ring's
  last contact lost its Metal1 end cap when the row grew.
- Fix: one n-well across each PMOS row, the missing vias, devices drawn without the
  generator's ring and one tap ring of our own around each row, larger pads, and Metal1
  0.06 um past each contact row. Magic also switches the edit cell on every generator call,
  so the scripts load the top cell again after each one.

## A2's first drawing lost 8 deg of margin to its buses

- Seen: with the routing channel east of the devices and buses on a 0.5 um spacing, the
  extracted a2_cmp had 28 fF from OUT to INN and 52 fF from MIR to X, and a2_loop read
  59.8 deg at typical.
- Cause: OUT and X ran beside the held input INN over most of the channel's length.
- Fix: the channel moves west, the buses sit 0.8 um apart and are ordered so that the held
  nodes lie among quiet nets, and INN and INP take the outermost tracks. OUT to INN fell to
  0.76 fF and the margin rose to 67.2 deg at typical (65.9 deg at slow).

## The hold-switch fault was no longer caught on the drawn A2

- Seen: Sb's PMOS at half the width of Sf's, drawn in the layout and the schematic, moved
  a2_decide's residue by +0.31 mV, from -0.149 to +0.164 mV at typical, inside +-0.4 mV.
- Cause: the extracted cell's residue sits 0.27 mV below the schematic's (+0.118 mV),
  since INN and INP carry unequal wiring, so the slip in that direction lands near zero.
- Fix: the planted slip draws Sb's PMOS at twice Sf's width, which reads -0.910 mV. The
  design is unchanged.

## A1's drawn reset gate coupled SN to O1

- Seen: with Sres in the generic device rows, the extracted a1_ota carried 1.58 fF from SN
  to O1 (2.0 fF in the very first drawing). That lies in parallel with the feedback
  capacitor in every phase, a 0.23% gain error at y = 1. albite's a1_ota bench read
  -2.40 and +2.37 mV on a1_linear_positive and a1_linear_negative (+-0.13 mV, schematic
  -0.02 and -0.006 mV), and the model's grid error rose from 0.50 to 0.75 LSB.
- Cause: every source and drain strip of the generic rows is stacked to Metal2 and runs to
  Metal3 straps, so SN's and O1's strips ran side by side over the whole width of both
  switches. The project's budget allows 270 aF from SN to every switching net together.
- Attempts, each extracted and run at typical (SN-O1 fF, linear_pos and linear_neg mV):
  Sres as a group of its own west of the spines, Metal1 contacts, SN leaving west and O1
  east (0.373, -0.603, +0.579); contacts over a fifth of the width (0.111, not simulated);
  contacts 0.6 um from the gate (0.083, -0.170, +0.145); a Metal1 shield on each switch
  gate (0.041, -0.107, +0.082, but -0.137 mV at fast); O1 leaving each drain on Metal3, the
  gate shields stacked to Metal3, and a VSS shield on Metal4 and Metal5 beside the O1
  spine (none extracted, -0.070 mV at fast); xload moved away from the input pair's gate
  bars, which had carried 16 aF from INN to O1 (none extracted).
- Fix: the last drawing. The rows read -0.022 and -0.003 mV at typical and -0.043 and
  +0.009 mV at fast, against the schematic's -0.036 mV at fast.

## The hand-kept copy of A3 could not follow the extracted cell

- Seen: sh measured A3's loop in a3_sh_open, a copy of the schematic kept in the deck, and
  checked the copy's closed loop against the cell's. On the extracted a3_sh the two no
  longer agree, so the margin would have read 0.
- Cause: the copy holds the schematic's devices only, without the extracted wiring.
- Fix: benches/sh_loop.py builds the open copy from the netlist that is simulated. Every
  device terminal on AOUT whose gate is a store or hold line (six of them, in the schematic
  and the extracted cell alike) moves to a port FEEDBACK, and the closed-loop check stays
  (about 1e-5 at every corner). The deck carries 1e12 ohm on every node, since the
  operating point failed at slow_cold without it.

## The drawn S/H missed its inverter gain

- Seen: the first extracted a3_sh read -0.80 LSB on sh_inverter_gain at typical (+-0.15
  LSB), and its offsets read 0.55 and 0.43 LSB.
- Cause: the inputs' long risers ran beside P2 and AOUT (4.6 fF from P2 to INP alone, 0.57
  LSB of the error), and an INN track ran beside the STORE line. With quiet neighbours for
  INN and INP, local joins for the switch nets, and supplies and VCM along every channel,
  the error was still -0.30 LSB: P1 carries about 15 fF (2.1 fF of gates, 8 fF of wiring
  and 4.9 fF from the 60.5 um MIM's top plate to the substrate, which no Metal5 margin or
  TopMetal2 plane over the plate moved). Ch cannot grow, because it already settles
  through SP1 with little margin at ss, 125 C.
- Fix: a 12 fF balance MIM from P2 to the island. In the inverter connection P2 moves to
  AOUT while the island stays at VCM, so it returns a charge equal to Cp1's; in the
  follower connection it is shorted. The rows read -0.013, 0.041, 0.016 and -0.051 LSB
  (typical, slow, slow_cold, fast). The model carries it as cbal_ff, read from the
  netlist between P2 and the island.

## The first a3_sh drawing failed DRC and LVS

- Seen: LVS refused the schematic while it held the wire-load capacitors; DRC found M1.e
  (20 hits), V1.c and V1.c1; LVS did not recognise the rppd resistors; the first GDS came
  out as the resistor cell with everything drawn in it.
- Cause: the generator puts the gate bar 0.185 um from its guard ring, too close once the
  gate is 1 um or longer; a Via1 on the nulling resistor's ring had no Metal1 pad; with
  'bar 0' Magic writes the rppd without EXTBlock; `load` of a new cell moves the edit cell.
- Fix: the ring moves out 0.05 um for those devices, the pad is drawn, and the script adds
  EXTBlock (111/0) over each resistor body and its heads, grown by 0.18 um (Rppd.d), in a
  short KLayout step after Magic writes the GDS. Flipping instances had no effect in batch
  Magic, so every row of a3_sh leaves downward.

## The drawn A2 missed its hold residue at fast

- Seen: in the clean-clone run of commit 3119afe, with all three op-amps extracted,
  a2_hold_residue read -0.727 mV at fast (+-0.4 mV), and -0.149, +0.057 and -0.118 mV at
  typical, slow and slow_cold, against +0.118, +0.156, +0.103 and -0.057 mV with the
  schematic A2. The hold-switch fault could catch nothing while the row failed without it.
- Cause: the held nodes were not alike. INN carried 10.4 fF to VSS and INP 17.4 fF, VCM
  0.19 and 6.55 fF, X 1.70 and 0.82 fF, and X and OUT swing by volts between the hold and
  the decision.
- Attempts: VSS shield buses on both sides of the held pair over its whole run, INN and
  INP buses of one length, the switch risers apart with a VSS riser between, and VSS
  guards on TopMetal1 and Metal5 beside the hold MIMs (held nodes equal within 0.3 fF;
  -0.293 mV at fast, +0.248 at typical, but +0.400 mV at slow); then the OUT track moved
  beside the rows, a VDDA track between MILLER and MIR and a rail bus between X and OUT in
  every row (OUT to MIR from 7.65 to 0.16 fF, OUT to X from 8.2 to 3.7 fF).
- Fix: the second drawing. The row reads +0.171, +0.278, +0.133 and -0.324 mV (typical,
  slow, slow_cold, fast). Of the -0.324 mV at fast, the schematic gives -0.080 mV, the
  drawn devices without their wiring -0.217 mV, and the wiring on OUT, X and MILLER the
  rest, so a further balance of INN and INP would not widen the margin. The planted fault
  reads -0.430 mV at typical.

## The extracted op-amps raised the cost of CI

- Seen: .ci/run on a clean clone of commit 3119afe, the first with all three op-amps
  extracted, took 309.4 core-minutes (45 minutes on 8 cores), against 210.2 for commit
  00fe24a with schematic op-amps. The zero bench took 106 core-minutes against 46,
  a2_decide 9 against 3, a1_ota 5 against 2, and the conversions 120 against 110.
- Cause: Magic extracts every finger and every dummy as a device of its own, so the
  extracted a1_ota, a2_cmp and a3_sh hold 145, 61 and 72 devices against 45, 19 and 34.
  A bench of one op-amp costs two to three times as much, a whole-circuit run about a tenth
  more. The zero samples landed at +0.039 to +0.055 LSB, beyond the last point that the
  first bracket of +-1/16 LSB tries (3/64 LSB), so 10 of 16 samples widened it once and
  took 7 runs instead of 3.
- Fix, in part: the first bracket is +-1/8 LSB with four halvings, the same 1/64 LSB
  step, 4 runs a sample for any offset within 0.11 LSB. The run of commit b1e5896 took
  273.1 core-minutes, zero 73 of them, and stays over the 180 allowed (signoff/pending).
