# a2_cmp layout

a2_cmp is drawn by layout/a2_cmp.tcl, which calls the kit's Magic generators for
sg13_hv_nmos, sg13_hv_pmos and cap_cmim and writes build/layout/a2_cmp.gds (`make layout`).
The cell is 96.3 um wide and 114.6 um high. Six device rows lie north of the three MIMs, and
a channel of Metal4 tracks, one a net, runs down the west side.

![a2_cmp](a2_cmp.png)

## Floor plan

North is up. Each row has its own tap ring, with its gate buses above it and its
source/drain buses below it, all on Metal3 and all running west to the channel.

| row | devices | ring |
| --- | --- | --- |
| 1 | PMOS mirror: XMB, XM5, XM7 and two dummies, 20 fingers of 2u/2u | n-tap, VDDA |
| 2 | input pair, first row | n-tap, TAIL |
| 3 | input pair, second row | n-tap, TAIL |
| 4 | PMOS switches: dummy, XSFP, XSBP, dummy, XSCP, XSKP | n-tap, VDDA |
| 5 | NMOS switches: dummy, XSFN, XSBN, dummy, XSCN, XSKN | p-tap, VSS |
| 6 | NMOS mirror XM3/XM4 with two dummies, then XM6 | p-tap, VSS |
| caps | XCC, XCA, XCB, west to east | |

The two pair rows share one n-well, which is the pair's body (TAIL). The other PMOS rows
have an n-well each on VDDA.

## Patterns

Every unit below is two fingers sharing their drain, with the sources outside, so the
units of one row abut on source strips and the dummies at the row ends see only their
rail. D is a dummy finger.

PMOS mirror, 2u fingers (B is XMB, 5 is XM5, 7 is XM7, ratio 2 : 2 : 5):

```
D  7 5 7 B 7 B 7 5 7  D
```

Input pair, 2u/1u fingers, A is XM1 (gate INN) and B is XM2 (gate INP):

```
D  A B  D
D  B A  D
```

NMOS mirror, 0.5u/2u fingers, A is XM3 (diode, MIR) and B is XM4 (X):

```
D  A B B A  D
```

Every pattern has its centroids on the row's centre. XM6 is four 5u/0.5u fingers with
its drain (OUT) on the two inner strips and no dummies.

The hold gates are drawn in the order dummy, Sf, Sb, dummy in both switch rows, with Sf's
strips OUT and INN and Sb's INP and VCM, so the held strips face each other and the two
gates mirror one another. The dummies are copies of Sf's devices.

The generator draws the dummies as ordinary fingers. Their gate pad joins the outer strip on
Metal1 and both strips sit on the rail, so LVS drops them as shorted devices.

## Devices and rings

Each device is the generator's with its gate contacts on top only and no source or drain
vias. With guard 1 and only top contacts, the generator's own ring comes within 0.32 um of
the gate ends, which fails pSD.i and pSD.j for thick-oxide devices. The script therefore draws
the devices without rings and puts one ring of its own around each row, 0.8 um from the
diffusion at the sides, 0.9 um under the gate ends and 1.1 um over the gate contacts.

Source and drain strips get a Via1 0.215 um above the bottom of the diffusion and drop on
Metal2 to their bus. A strip on the ring's net also takes a Via1 where it crosses the ring,
which ties the ring. Gates are joined by a Metal2 bar over their pads and rise to their bus
from the middle finger of the run.

## Wiring

Buses are 0.24 um wide on a 0.8 um pitch. Their order away from the devices is fixed, with
the held nodes first and quiet nets between them and anything that moves:

- source/drain buses: INN, INP, VCM, O1, MIR, VSS, VDDA, TAIL, IB, MILLER, X, OUT
- gate buses: INN, INP, IB, MIR, X, HOLD, HOLD_B, CC, CC_B, CLAMP, CLAMP_B

A bus crosses every track between its row and its own track. INN and INP take the two
outermost tracks, so no other net's bus crosses them, and their own buses always cross the
same tracks as a pair.

## Capacitors

XCA and XCB are identical 25.8 um MIMs side by side, their top plates (INN, INP) covered by
TopMetal1 and leaving north on TopMetal1 at mirrored places 4 um from their inner edges. The
bottom plates (O1, VCM) leave south on Metal5. Nothing but the two plates' own wiring lies
over or beside the held plates. Below them is their own bottom plate.

XCC (20 um, top plate X, bottom MILLER) sits west of the pair and leaves at its west edge.
Its X riser crosses the INN and INP buses once each, and a VSS bus lies between the X bus
and the held nodes' buses in the band north of the MIMs.

## Ports

Every track ends at the north edge, where its label sits on Metal4, 0.26 um wide. Tracks
are 0.8 um apart, from x = -3.35 um (CLAMP_B) westwards.

| port | layer | place (x at the north edge) |
| --- | --- | --- |
| CLAMP_B, CLAMP | Metal4 | -3.35, -4.15 |
| CC_B, CC | Metal4 | -4.95, -5.75 |
| HOLD_B, HOLD | Metal4 | -6.55, -7.35 |
| OUT | Metal4 | -9.75 |
| IB | Metal4 | -12.15 |
| O1, VCM | Metal4 | -12.95, -13.75 |
| VDDA, VSS | Metal4 | -14.55, -15.35 |

The inner nets X (-8.15), MILLER (-8.95), MIR (-10.55), TAIL (-11.35), INP (-16.15) and INN
(-16.95) are labelled the same way, without a port, so that benches can probe them under
a layout fault.

## Extracted figures

These figures come from Magic's capacitance-only extraction in `signoff run
signoff/a2_cmp.toml` and `signoff extract signoff/a2_cmp.toml a2_cmp` on the layout of
commit b57f624. Capacitances are the extracted wiring to every other net, device
capacitances excluded.

| figure | result |
| --- | --- |
| DRC, kit's KLayout deck | no violation |
| LVS | match, 19 devices and 12 ports |
| INN, total wiring | 41.2 fF |
| INP, total wiring | 49.4 fF |
| X | 46.3 fF |
| OUT | 41.9 fF |
| MILLER | 35.3 fF |
| TAIL | 27.2 fF |
| O1 | 33.7 fF |
| OUT to INN, OUT to INP | 0.76 fF, 0.64 fF |
| X to INN, X to INP | 1.70 fF, 0.82 fF |

INP carries 7 fF more to VSS than INN (17.4 fF against 10.4 fF). That changes the two
inputs' dividers by 0.7%, which scales the common-mode injection only. The wiring of the
whole cell (a2_cmp.wiring_fF) is 303.8 fF.

| row or bench | run | result |
| --- | --- | --- |
| a2_cmp_phase_margin, a2_loop.pm_deg >= 60 | `signoff run signoff/a2_cmp.toml`, four corners | 65.9 deg at slow, 68.0 deg at most |
| a2_phase_margin | `signoff sim signoff/albite.toml a2_loop`, typical | 67.2 deg, 10.2 MHz |
| a2_hold_residue, +-0.4 mV | `signoff sim signoff/albite.toml a2_decide`, typical | -0.149 mV |
| a2_hold_residue | the same, slow | +0.057 mV |
| a2_decision_time, a2_follower_settle | a2_decide, typical and slow | 177 ns and 158 ns, 206 ns and 232 ns |

The a2_loop deck loads OUT with ls_down's two inverters drawn as kit devices in the deck,
so the configuration holds a2_cmp alone. With ls_down itself as the load, signoff judged
the row on the schematic only, since ls_down is not drawn. The two loads give the same
margin to four digits at typical and slow. `signoff run signoff/a2_cmp.toml` on commit
5222136 ended SIGNOFF PASS.

## Planted fault

tests/faults/hold_switch_mismatch.patch draws Sb's PMOS at twice the width of Sf's, in the
script and in the schematic, so DRC and LVS still pass. The residue then reads -0.910 mV at
typical. The same slip at half the width, as the schematic fault had it, moves the residue
by +0.31 mV from -0.15 mV and stays inside +-0.4 mV on the extracted cell, so it would not
be caught.

## Not covered

Density and antenna rules were not run, and neither were resistance extraction or a LEF.
The cell is not yet compact: the MIM band is wider than the rows, and about a third of the
area north of the MIMs is empty.
