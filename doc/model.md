# Charge-balance model

model/albite_model.sv is a real-number model of the converter's analog part, driven by the
sequencer's own switch drives. It works the expanded charge-balance equation of Watanabe
and Temes ("A Switched-Capacitor Multiplier/Divider with Digital and Analog Outputs",
section III) event by event instead of in closed form. Every capacitor keeps its top-plate
charge. At each change of a switch or an input, the charge of each floating island (SN,
and ZFT while Szf is open) is kept, Sres adds its charge as it opens, and the island is
solved together with A1 (O1 = A (vos - V(SN)), clipped at VCM +- 1.05 V). A capacitor whose
bottom plate is left floating keeps its charge. A2 stores O1 as the hold opens and decides
Vx - Vy against its threshold once the hold is open, the clamp released and Cc out.

The drives pass through fixed delays that stand for the two shifter flavours: the early
ones (Sres, Szf, the hold, Sc, the clamp) open after 4 ns and close after 14 ns, the late
ones (every bottom plate and the xy top gates) 5 ns later on both edges. Sres therefore
opens before a bottom plate moves, and the hold before a top gate leaves SN. Settling is
not modelled: every island is at its final value at once.

The sample-and-hold follows the same drives: the store and P2's gate take the early delays,
P1's gate and the two hold connections the late ones. Ch keeps O1 - VCM as P1's gate opens.
In the follower connection AOUT = VCM + v A/(1 + A). In the inverter connection P1 and its
stray keep (Ch + Cp1) v on the island while A3 drives P2, and the balance capacitor Cbal
from P2 to the island takes its charge from the island as P2 moves, so the island sits at
v (Ch + Cp1)/((Ch + Cbal)(1 + A) + Cp1) and AOUT is VCM less A times it. A3's offset is cancelled
by its store and not modelled, so AOUT is VCM in the store and before the first hold.

## Parameters

Every parameter is a plusarg, read once at time 0, and a missing one stops the model.
model/nominal.args holds the design values (ideal units, 84 dB, no residues).

| plusarg | unit | what it is | taken from |
| --- | --- | --- | --- |
| cx0 to cx3, cy0 to cy3 | fF | Cx and Cy bits | the netlist, top net to bottom net (xtop2 to xbot2) |
| cz0 to cz7, cf | fF | Cz elements (cz0 the half element) and CF | the netlist, ZFT or SN to zbot0 to zbot7, fbot |
| cp_sn | fF | SN to fixed nets | the netlist's SN caps, A1's input capacitance, the core's wire estimate |
| cp_zft | fF | ZFT to fixed nets | the netlist |
| c_sn_o1, c_zft_o1 | fF | SN and ZFT to O1 | the netlist, and A1's own SN-O1 capacitance |
| a1_gain_db | dB | A1 open-loop DC gain | a1 block run, AC at 10 Hz about the reset operating point |
| a1_offset_mv | mV | A1 input offset | a1 block run, O1 - VCM at the reset operating point |
| sres_fc | fC | net charge Sres leaves on SN as it opens | sres block run, -Cy (O1 - VCM) after a transfer at VIN = VCM, x = y = 1 |
| a2_offset_mv | mV | Vx - Vy at which A2's decision turns after the hold | a2 block run, eight halvings from +-0.5 LSB |
| o1_swing_v | V | A1 clipping about VCM | fixed at 1.05 V, the linear range that a1_ota holds |
| a3_gain_db | dB | A3 open-loop DC gain | a3 block run, A3 storing, AOUT/(VCM - AOUT) at 10 Hz with the AC on VCM |
| ch_ff | fF | Ch | the netlist, the capacitors of a3_sh between p1 and p2 |
| cp1_ff | fF | P1's stray | a3 block run, the current that O1 drives at 10 kHz with VCM moving with it, with P1's sample gate closed less with it open |
| cbal_ff | fF | balance capacitor | the netlist, the capacitors of a3_sh between island and p2 |

A cap_cmim in the netlist takes the kit's value at the run's corner, which the a1 deck
prints for one MIM of each size. Extracted devices are renumbered, so capacitors are
mapped to bits by net name, and a bottom net with no capacitor fails the run. A capacitor
between two top-side nets is left out, because the nets are either joined or one of them
floats. The parasitics of each xy top net and the junctions of the top gates and Szf are
left out as well. Only the finite-gain term sees them, below 0.001 LSB at 100 dB.

Two of A3's figures are approximations, and both say which way they err. With the AC on
VCM both of A3's inputs move, so a3_gain_db reads high against sh's large-signal gain
(89.9 against 78.5 dB at typical); at either figure the follower's gain term is below
0.03 LSB at full scale. cp1_ff takes the channel of P1's closed sample gate with it,
20.1 fF at typical against about 15 fF of gates, wiring and plate edge in the extracted
cell, which acts in the same direction as the gate's signal charge; the model's AOUT
agreed with the transistors within 0.05 LSB at typical and 0.22 LSB at slow on vectors 2,
3, 6 and 7 with it (commit b1e5896).

## Benches

`make model` builds the model with the sequencer under Verilator into
build/model/obj/albite_run. It converts a list of `x_sign x y VIN-VCM` lines
(+vectors=FILE) or one vector (+x_sign, +x, +y, +vdiff), back to back at 1 MHz, and
prints `z = CODE` and, once the hold of that conversion has closed, `aout = VOLTS` for each.

- model_dnl (command bench) runs the four block decks through $SIGNOFF_HEADER and
  $SIGNOFF_NETLIST, maps the arrays' capacitors, and prints the parameters. It then
  prints grid_error_lsb, the worst |z - ideal| over every sign, x and y with VIN - VCM at
  quarter-LSB steps of the code within +-1.5 V (393722 conversions), and dnl_lsb, the worst
  DNL at x = y = 1 and x = y = 15 by the mean code width, from transitions found to
  1/8192 LSB. About 35 s of one core a corner.
- The convert bench's post script (benches/model_agreement.py) repeats the block runs at
  the run's corner, converts the run's vector on the model and prints model_code and
  model_diff_lsb. On the vectors that run on to AOUT it also prints model_aout_lsb and
  model_aout_diff_lsb, the model's AOUT against the transistors', both from VCM in LSB.
  About 6 s of one core a run.

A post script is given SIGNOFF_HEADER, but the file is not there, so the script takes the
header from the top of the run's deck, every line before the netlist's include.

## Results

These are the model_dnl runs of the clean-clone .ci/run of commit b1e5896, with the
arrays and the three op-amps extracted.

| corner | A1 gain | A1 offset | Sres charge | A2 threshold | dnl_lsb (code) | grid_error_lsb |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 105.2 dB | -0.34 mV | -0.52 fC | 0.20 mV | 0.049 (-63) | 0.50 |
| slow | 105.2 dB | -0.32 mV | -0.55 fC | 0.35 mV | 0.045 | 0.50 |
| slow_cold | 102.9 dB | -0.36 mV | -0.55 fC | 0.14 mV | 0.045 | 0.50 |
| fast | 104.0 dB | -0.40 mV | -0.35 fC | -0.38 mV | 0.054 | 0.50 |

The worst DNL is the MSB step of Cz: element 7 is 24.8 fF short of the other six together,
against a 26.1 fF unit (typical). A grid error of 0.50 is the rounding alone at a code
edge, and no vector off an edge missed its rounded code.

The model gave 126 on vector 2 at typical, as the transistors did (model_diff_lsb = 0,
`signoff sim signoff/albite.toml convert --corner typical --at vector=2`). The other
vectors and corners of model_agreement run only in CI so far.

## Records

`make model-records` runs the command bench model_records of records/records.toml at
typical, outside CI, and draws doc/transfer.png from its x = y = 1 table. The parameters
come from the same block runs and extracted capacitors as model_dnl. The whole run takes
about 4 minutes of one core (2.4 million conversions).

### Transfer and linearity

Every transition is found as in model_dnl, to 1/8192 LSB, with the ramp scaled by y/x.
DNL is taken by the mean code width and INL from the line through the end transitions.
The run folder holds transfer_x1y1.txt, transfer_x15y15.txt and transfer_x15y1.txt, one
row a transition (VIN - VCM in volts, the code entered, its DNL, the INL there). The end
code 127 has no upper edge, so its DNL reads nan.

| x, y | worst DNL (code) | worst INL (code) |
| --- | --- | --- |
| 1, 1 | 0.049 LSB (-63) | 0.030 LSB (-63) |
| 15, 15 | 0.049 LSB (-63) | 0.030 LSB (-63) |
| 15, 1 | 0.049 LSB (-63) | 0.030 LSB (-63) |

![Model transfer and DNL at x = y = 1](transfer.png)

The transitions either side of zero at x = y = 1 compare with the transistor record, which
was searched in steps of 1/64 LSB on the schematic op-amps (doc/records.md) and has not
been repeated on the extracted ones.

| transition | model, extracted blocks | transistors, schematic op-amps |
| --- | --- | --- |
| +0 to +1 | +0.4392 LSB | +0.4922 LSB |
| -1 to -0 | -0.5384 LSB | -0.4766 LSB |

With the extracted blocks the model places both about 0.06 LSB lower than the old
transistor record. Its block figures moved with the drawing: A2's threshold reads
+0.198 mV and the charge that Sres leaves -0.525 fC, against +0.14 mV and -0.29 fC on
the schematics.

### Analog output against code

The same run converts every code from -126 to +126 at x = y = 1, each input at the centre
of its code, and prints AOUT - (VCM + z VREF/128) for each in aout_x1y1.txt, which
doc/aout_error.png draws (`make model-records` on commit b1e5896, typical: A3 89.3 dB,
Ch 5513 fF, Cp1 20.1 fF, Cbal 14.6 fF). The worst is -0.208 LSB at code -126, where the
inverter adds (Cp1 - Cbal)/Ch to the DA ratios. Positive codes stay within 0.083 LSB, the
DA ratios of the extracted arrays alone.

### Capacitor mismatch

There are 1,000 draws with seed 1. Every cap_cmim device of every bit draws once with the
kit's sigma (1% divided by the square root of its area in um2) about its value at the
corner, so a bit of n units draws n times. Fringe and wiring between the plates keep their
extracted values, and the other parameters stay at typical. Each draw converts:

- the specification's eight vectors,
- a coarse grid of 860 vectors: both signs, x and y in {1, 2, 4, 8, 15}, and ideal codes
  a quarter LSB above every twelfth code from -126 to +126 within +-1.5 V,
- a ramp of 1/64 LSB steps over +-1.5 LSB across the code edge nearest each of the eight
  vectors, which places that edge.

An exact converter reads 0.25 LSB on every vector, so |z - ideal| moves in steps of
0.5 LSB. The edge shift is the analog figure behind it and is the one to hold against the
budget. The worst of each draw gives:

| figure | mean | sigma | mean + 3 sigma | worst (draw) |
| --- | --- | --- | --- | --- |
| \|z - ideal\|, eight vectors | 0.270 | 0.098 | 0.564 | 0.75 (40) |
| \|z - ideal\|, grid and vectors | 0.305 | 0.157 | 0.775 | 0.75 (21) |
| \|edge shift\|, eight vectors | 0.144 | 0.051 | 0.296 | 0.336 (230) |

All figures are in LSB. The spread of each vector's edge, against the budget's capacitor
terms (Cx/Cy and Cz/CF at three sigma, added in RSS):

| vector | edge | mean shift | 3 sigma | budget, 3 sigma |
| --- | --- | --- | --- | --- |
| 1 | 63.5 | -0.049 | 0.145 | 0.143 |
| 2 | 126.5 | +0.025 | 0.213 | 0.215 |
| 3 | 125.5 | +0.124 | 0.212 | 0.214 |
| 4 | 11.5 | -0.032 | 0.033 | 0.031 |
| 5 | 124.5 | +0.046 | 0.168 | 0.166 |
| 6 | 0.5 | +0.024 | 0.011 | 0.006 |
| 7 | 1.5 | -0.038 | 0.014 | 0.008 |
| 8 | 126.5 | +0.015 | 0.245 | 0.246 |

The capacitor spread of the model matches the budget's within 0.01 LSB wherever the code
is large, so the budget's share for capacitor mismatch holds at three sigma. Near zero the
ramp's own step (0.014 LSB at three sigma) is larger than the capacitor term. A positive
shift moves the edge away from zero. The mean shifts are the model's systematic error at
typical, and they differ with the sign of the code (vectors 2 and 3).

On the transistor record's vectors, vector 2 gave 126 in all 1,000 draws and vector 5 gave
-125 in 999 (-124 once). The eight transistor samples gave exactly these codes every time.

## Planted fault

tests/faults/a1_boost_wrong_node.patch connects the output-side top boost to the
mirror-side fold node. A1 then reads 62 dB and its Sres run 208 fC at typical, and
model_grid_error fails at every corner (29.75 to 33.25 LSB).
