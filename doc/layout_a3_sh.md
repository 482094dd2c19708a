# a3_sh layout

We draw a3_sh with one Magic script, layout/a3_sh.tcl. It calls the kit's generators for sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim, places the devices in four rows with a wiring channel under each, and puts the MIMs in a fifth row at the bottom. `make layout` writes build/layout/a3_sh.gds. The cell is 188.4 um wide and 183.4 um tall (34 512 um² by LVS).

![a3_sh](a3_sh.png)

## Floor plan

North to south:

| row | contents | channel under it |
| --- | --- | --- |
| 1 | input pair, row A; the two degeneration resistors; the PMOS mirror (reference, tail, output source) | 0 |
| 2 | input pair, row B; the NMOS mirror; the output sink | 1 |
| 3 | the PMOS halves of the switches | 2 |
| 4 | the NMOS halves of the switches | 3 |
| 5 | Ch with the balance MIM, the store pair, the Miller MIM, the nulling resistor | none (rises into channel 3) |

Every device sits on the south edge of its row and leaves on Metal2 stubs straight down to a Metal3 track of its channel, one track a net. The MIMs and the nulling resistor rise into channel 3, the MIMs on Metal5. A net found in more than one channel joins them on a Metal4 riser. The switch nets (P1, P2, O1, the island, VCM) join channels 2 and 3 at their own taps across row 4, and the others on risers west of the rows.

## Matching

The input pair is a common-centroid quad. Each device is two 4 um units, and row B is row A mirrored, with channel 0 between the rows. D is a dummy on the pair's well net (tail):

```
row A   D  n  p  D
row B   D  p  n  D
```

The PMOS mirror is one row of 4 um / 2 um units, symmetric about its centre (S the output source, R the reference, T the tail):

```
D  S  S  R  S  T  S  T  S  R  S  S  D
```

The NMOS mirror is `D M O O M D` in 4 um / 8 um units (M the diode, O the output), and the sink is one 8-finger device between two dummies. The two degeneration resistors are drawn alike, side by side, west of the mirror. Each switch column holds the NMOS and PMOS of one transmission gate, so every pair has the same neighbours in both rows:

```
D  sample_p1  positive_p1  negative_p1  D  sample_p2  positive_p2  negative_p2  D  gate_inn  gate_inp  gate_island  D
```

P1's three gates are the westernmost, over Ch's P1 drop. Each dummy has its gate, source and drain on its group's body net, so LVS drops it.

## Guard rings and wells

Every MOS unit and resistor is drawn with the generator's own ring: a p-tap ring for the NMOS and the nulling resistor, and an n-tap ring around its own n-well for the PMOS and the degeneration resistors. Under each row a Metal1 rail joins the rings of a group (VSS, VDDA, or tail for the pair), and the rail reaches its track through one Via1 west of the group. The pair's wells are on tail, as in the schematic, and the degeneration resistors sit in wells on VDDA, which is their third terminal. There is no ring around the whole block.

## MIMs and their plates

Ch's top plate is P1. It leaves by TopVia2 onto an 11.6 um TopMetal2 strip, comes down through TopMetal1 and TopVia1 beside the plate, and rises on Metal5 onto the last track of channel 3, directly under P1's gates. That track has only P2 as a neighbour, and the drop crosses no other track. Nothing is routed over Ch. In channel 2, P1 is the first track, next to P2 and AOUT, so the PMOS stubs are short. Neither P2 nor AOUT carries charge onto P1 between sample and hold.

Ch's bottom plate (P2) reaches 7.4 um beyond the generator's margin on Metal5, past the extraction's 8 um fringe halo from the top plate's edges. The balance MIM (2.8 um, 12 fF) sits in that margin, its bottom plate on P2 through the margin and its top plate on the island. Its reason is in "Inverter gain" below. The store pair is side by side east of Ch, top plates on INN and INP, then the Miller MIM (top plate on FIRST). The nulling resistor is two 32.5 um rppd heads in series, which LVS merges into the schematic's 65 um.

## Quiet neighbours for the inputs

Long parallel risers and tracks couple by their sidewalls, and a first cut showed what that does to the inputs. Their strays to P2 and AOUT (4.6 fF from P2 to INP alone, on adjacent risers) made 0.57 LSB of a -0.80 LSB inverter gain error, and a later order with INN's track beside the STORE line gave offsets of 0.55 and 0.43 LSB. The track order therefore follows one rule. INN and INP lie between quiet tracks (VCM, the island, the supplies) and away from every gate line, and VCM, VSS and VDDA run the whole length of their channels so that no gate line two tracks away faces an input. The west risers are ordered so that INN and INP have VSS or VDDA beside them, never AOUT or P2.

## Inverter gain

The extraction gives P1 33.4 fF of wiring capacitance. Of that, 13.4 fF goes to P2, 3.2 fF to O1 and 1.7 fF to AOUT, which carry no charge onto the island in the hold. About 14 fF goes to nets that stay still between sample and hold: 11.1 fF to VSS, 1.4 fF to VDDA and the rest to the gate lines and the inputs. Of the VSS share, 4.9 fF is what Magic's rules put between a 60.5 um MIM's top plate and the substrate. A Metal5 margin of any width and a TopMetal2 plane over the plate leave that figure unchanged, so it cannot be drawn away. With the gates' own 2.1 fF, Cp1/Ch is about 0.3%, and before the balance MIM the row read -0.30 LSB at typical. A larger Ch cannot make up for that, because Ch already settles through SP1 with little margin at ss 125 C.

The balance MIM from P2 to the island makes up for it. In the inverter connection P2 moves to AOUT while the island stays at VCM, so the balance MIM puts a charge on the island of the same size as Cp1's and of the opposite sign, AOUT = VCM - (Va - VCM)(Ch + Cp1)/(Ch + Cbal). In the follower connection P2 is the island, so the balance MIM is shorted and does nothing. Cbal and Ch are MIMs, so their ratio holds over corners, while Cp1 is mostly wiring and junctions. The spread over the four corners (-0.05 to +0.04 LSB) is that difference.

The real-number model carries the balance MIM as cbal_ff, the capacitance from the island
to P2 read from the netlist (12.2 fF of MIM and 2.4 fF of wiring, 14.6 fF at typical), and
its inverter reads u = v (Ch + Cp1) / ((Ch + Cbal)(1 + A) + Cp1). Without that term the
model's AOUT was 0.334 LSB beyond the transistors' at vector 3, typical (bound 0.25 LSB);
with it, 0.004 LSB.

## Ports

Every port and the probed inner nets are labelled on Metal3 at the west end of their track in the first channel where they appear.

| net | layer | place |
| --- | --- | --- |
| AOUT, IB, VDDA | Metal3 | channel 0 (under row 1), west end |
| VSS | Metal3 | channel 1 (under row 2), west end |
| O1, VCM, SP1_B, SP2_B, HPOS_B, HNEG_B, STORE_B | Metal3 | channel 2 (under the PMOS switches), west end |
| SP1, SP2, HPOS, HNEG, STORE | Metal3 | channel 3 (under the NMOS switches), west end |
| inn, inp, first, tail (inner) | Metal3 | channel 0, west end |
| p1, p2, island (inner) | Metal3 | channel 2, west end |

## Extracted figures

Every figure here comes from Magic's capacitance-only extraction of commit 640dc7f (`signoff run signoff/a3_sh.toml -j 2`, 56 s, which passed DRC, LVS and pex), and from `signoff sim signoff/albite.toml` runs of sh, sh_loop and sh_offset, which simulate the extracted cell with the schematic shifters. The configuration's own row, a3_sh_inverter_gain, is read by benches/sh_inverter.sp, which holds the cell alone: one inverter hold at Va = VCM + 0.992 V and one at VCM, its gates driven by edges of VDDA height through 300 ohm with the shifters' timing (`signoff sim signoff/a3_sh.toml sh_inverter` on commit 2b43db9, about 6 s for the four corners). The shifters' own edges and charge give sh's figures instead.

| check | result |
| --- | --- |
| DRC, the kit's KLayout decks | no violation |
| LVS | 34 devices and 16 ports match, dummies dropped |
| wiring capacitance | 645.8 fF |

| net | extracted wiring, fF | largest shares, fF |
| --- | --- | --- |
| p1 | 33.4 | p2 13.4, VSS 11.1, O1 3.2, AOUT 1.7, VDDA 1.4 |
| p2 | 82.0 | VSS 56.2, p1 13.4, AOUT 2.8, island 2.4 |
| island | 48.8 | VSS 14.6, inn 12.3, inp 12.1, p2 2.4 |
| inn | 60.4 | VSS 14.0, island 12.3, VDDA 11.1, VCM 10.4 |
| inp | 63.9 | VSS 30.3, island 12.1, VCM 8.9 |
| first | 94.5 | VSS 46.0, AOUT 22.5, mirror 11.5 |
| AOUT | 93.7 | VSS 31.8, first 22.5, VDDA 13.3, tail 10.1 |

| row | bound | typical | slow | slow_cold | fast |
| --- | --- | --- | --- | --- | --- |
| sh_inverter_gain | ±0.15 LSB | -0.013 | 0.041 | 0.016 | -0.051 |
| a3_sh_inverter_gain (sh_inverter, the cell alone) | ±0.15 LSB | -0.0004 | 0.095 | 0.031 | -0.036 |
| sh_store_settle | ≤ 0.1 LSB | 0.014 | 0.029 | 0.019 | 0.009 |
| sh_hold_settle | ≤ 0.1 LSB | 0.0004 | 0.008 | 0.012 | 0.0 |
| sh_droop | ≤ 0.1 LSB | 0.0004 | 0.027 | 0.012 | 0.0 |
| sh_dc_gain | ≥ 66 dB | 78.2 | 75.0 | 79.5 | 79.6 |
| sh_phase_margin (sh_loop) | ≥ 60 deg | 74.4 | 74.4 | 80.6 | 70.7 |
| sh_supply_current | ≤ 60 uA | 58.0 | 57.1 | 57.3 | 59.0 |

The offset rows, 16 fixed-seed samples at typical: follower mean 0.061 LSB and sigma 0.002 LSB, inverter mean -0.042 LSB and sigma 0.004 LSB (bounds 0.1 and 0.05 LSB). One sh run takes 22 s of one core at typical, and sh_loop 6 s.

## Loop gain

The loop bench, benches/sh_loop.py, builds its open copy from the netlist under test (`$SIGNOFF_NETLIST`). Every device terminal on AOUT whose gate is STORE, STORE_B, HPOS, HPOS_B, HNEG or HNEG_B moves to a new port FEEDBACK, which is six terminals in both the schematic and the extracted cell. The closed-loop check against the unmodified cell stays, and reads about 1e-5 at every corner. The probe method and the gate drive are unchanged from the copy that sh held before.

## Planted fault

tests/faults/sh_sample_gate_oversized.patch draws P1's sample gate at P2's size in layout/a3_sh.tcl and in cells/a3_sh.spice, so DRC and LVS still pass. On a patched copy, `signoff sim signoff/albite.toml sh --corner typical` read an inverter gain of -0.212 LSB, against -0.013 LSB unpatched.

## Not covered

- Density and antenna rules, resistance extraction and a LEF.
- The whole of signoff/albite.toml (convert, zero, the faults through signoff's own fault run) with the extracted a3_sh.
- The crossings.
- The 4.9 fF from Ch's top plate to the substrate is a figure of Magic's rules, and no field solver was run.
