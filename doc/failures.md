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
  mismatch draw are the same in every step, and every step prints two MIM units so that a
  changed draw stops the sample.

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
