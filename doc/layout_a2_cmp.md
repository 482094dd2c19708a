# a2_cmp layout

a2_cmp is drawn by layout/a2_cmp.tcl, which calls the kit's Magic generators for
sg13_hv_nmos, sg13_hv_pmos and cap_cmim and writes build/layout/a2_cmp.gds (`make layout`).
The cell is 103.4 um wide and 122.6 um high. Six device rows lie north of the three MIMs, and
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

Buses are 0.24 um wide on a 0.8 um pitch. Their order away from the devices is fixed:

- source/drain buses: VSS shield, INN, INP, VSS shield, VCM, O1, MIR, TAIL, IB, MILLER, X, VSS,
  VDDA, OUT
- gate buses: VSS shield, INN, INP, VSS shield, IB, MIR, X, HOLD, HOLD_B, CC, CC_B, CLAMP,
  CLAMP_B

A row's rail bus therefore lies between X and OUT wherever both run. A bus crosses every
track between its row and its own track. INN and INP take the two outermost net tracks, so
only the shields cross them, and their own buses always cross the same tracks as a pair. OUT
takes the track nearest the rows and VDDA lies between MILLER and MIR, so OUT runs beside
none of the first stage's nets in the channel.

## Balance of the held nodes

Between the hold and the decision X, OUT, MILLER and the switch gates move by volts, so any
coupling difference between INN and INP reads as a threshold shift of about 1 mV per fF and
volt against the 1 pF hold capacitors. The held nodes are drawn as one mirrored pair:

- Wherever INN and INP run (the pair rows' gate buses, the switch rows' strip buses and the
  MIM band), they run side by side between two VSS shield buses, cut to one length, and both
  reach the INN track at the west. Each held bus sees one shield and the other held node.
- In the channel INP lies between the VSS track and INN, and INN between INP and a shield
  track west of it. The shield track is VSS, tied to the VSS track by the first shield of the
  MIM band, and carries no label.
- In both switch rows every bus runs east over the dummy beyond Sb, so the gate and strip
  buses cover Sf and Sb alike.
- Sf and Sb drop their held strips 0.35 um towards the pair's axis and their outer strips
  (OUT, VCM) 0.77 um away from it. A VSS riser under each gate, tied to the first shield,
  stands between the two risers of one switch.
- A VSS guard on TopMetal1 over Metal5 stands between XCC and XCA, and a copy of it at the same
  distance east of XCB. A VSS shield bus runs along the south edge of the MIM band.

The couplings that remain unequal lie inside the devices: the drain strip of each input
device sits between its own gate fingers (MIR beside INN, X beside INP, about 0.12 fF of Metal1 to
poly a strip), and Sf's OUT strip faces INN across its gate as Sb's VCM strip faces INP.

## Capacitors

XCA and XCB are identical 25.8 um MIMs side by side, 2 um apart, their top plates (INN, INP)
covered by TopMetal1 and leaving north on TopMetal1 at mirrored places 4 um from their inner
edges. The bottom plates (O1, VCM) leave south on Metal5. Nothing but the two plates' own
wiring and the VSS guards lies over or beside the held plates. Below them is their own bottom
plate.

XCC (20 um, top plate X, bottom MILLER) sits west of the pair, 5 um from XCA with a guard
midway, and leaves at its west edge. Its X riser crosses the two shields and the INN and INP
buses once each. North of the MIMs the buses are, from the plates outwards: VSS shield, INN,
INP, VSS shield, X.

## Ports

Every track ends at the north edge, where its label sits on Metal4, 0.26 um wide. Tracks
are 0.8 um apart, from x = -3.35 um (OUT) westwards.

| port | layer | place (x at the north edge) |
| --- | --- | --- |
| OUT | Metal4 | -3.35 |
| CLAMP_B, CLAMP | Metal4 | -4.15, -4.95 |
| CC_B, CC | Metal4 | -5.75, -6.55 |
| HOLD_B, HOLD | Metal4 | -7.35, -8.15 |
| VDDA | Metal4 | -10.55 |
| IB | Metal4 | -12.95 |
| O1, VCM | Metal4 | -13.75, -14.55 |
| VSS | Metal4 | -15.35 |

The inner nets X (-8.95), MILLER (-9.75), MIR (-11.35), TAIL (-12.15), INP (-16.15) and INN
(-16.95) are labelled the same way, without a port, so that benches can probe them under
a layout fault. The shield track at -17.75 carries no label.

## Extracted figures

These figures come from Magic's capacitance-only extraction in `signoff run -j 2
signoff/a2_cmp.toml` and `signoff extract signoff/a2_cmp.toml a2_cmp` on the layout of
commit 6ca7a2d. Capacitances are the extracted wiring, device capacitances excluded.

| figure | result |
| --- | --- |
| DRC, kit's KLayout deck | no violation |
| LVS | match, 19 devices and 12 ports |
| wiring of the whole cell (a2_cmp.wiring_fF) | 357.3 fF |
| INN, INP, total wiring | 61.47 fF, 61.65 fF |
| X, OUT, MILLER | 48.6 fF, 35.6 fF, 36.6 fF |
| TAIL, O1 | 26.5 fF, 36.0 fF |
| OUT to X, OUT to MIR | 3.67 fF, 0.16 fF |

The wiring of the held nodes, net by net:

| net | to INN (fF) | to INP (fF) |
| --- | --- | --- |
| VSS | 29.64 | 29.77 |
| the other held node | 24.25 | 24.25 |
| own bottom plate (O1 for INN, VCM for INP) | 3.03 | 3.30 |
| the other bottom plate | 0.20 | 0.16 |
| TAIL | 2.52 | 2.57 |
| OUT | 0.43 | 0.22 |
| MIR | 0.40 | 0.12 |
| X | 0.16 | 0.43 |
| VDDA | 0.29 | 0.29 |
| MILLER | 0.16 | 0.15 |
| HOLD, HOLD_B, CC, CC_B, CLAMP, CLAMP_B | 0.045 to 0.092 | equal to 0.001 fF |

The threshold of the hold (a2_hold_residue, limit +-0.4 mV) was simulated with `signoff sim
signoff/albite.toml a2_decide --corner fast,typical,slow,slow_cold -j 2`:

| corner | a2_hold_residue | a2_decision_time | a2_follower_settle |
| --- | --- | --- | --- |
| typical | +0.171 mV | 151 ns | 159 ns |
| slow | +0.278 mV | 171 ns | 236 ns |
| slow_cold | +0.133 mV | 113 ns | 176 ns |
| fast | -0.324 mV | 130 ns | 129 ns |

| row or bench | run | result |
| --- | --- | --- |
| a2_cmp_phase_margin, a2_loop.pm_deg >= 60 | `signoff run -j 2 signoff/a2_cmp.toml`, four corners | 65.6 deg at slow, 66.8 at typical, 67.2 at fast, 67.7 at slow_cold |

The a2_loop deck loads OUT with ls_down's two inverters drawn as kit devices in the deck, so
the configuration holds a2_cmp alone. `signoff run -j 2 signoff/a2_cmp.toml` on commit 6ca7a2d
ended SIGNOFF PASS. One a2_decide
run takes about 2 minutes a corner on one core.

### How the balance was reached

The first drawing left INP with 7 fF more to VSS than INN and X coupled twice as much to INN,
which moved the threshold by -0.10 mV to -0.67 mV and missed the row at fast. Each drawing
below was simulated at fast and typical.

| drawing | change | main INN/INP differences (fF) | fast | typical |
| --- | --- | --- | --- | --- |
| 0, commit 3119afe | first drawing | VSS 10.4/17.4, VCM 0.19/6.55, X 1.70/0.82 | -0.727 mV | -0.149 mV |
| 1 | shields, one length, shield track, switch risers, MIM guards | OUT 0.39/0.17, MIR 0.40/0.12, X 0.16/0.43 | -0.293 mV | +0.248 mV |
| 2 | OUT track beside the rows, a rail bus between X and OUT | as drawing 1 | -0.324 mV | +0.171 mV |

Drawing 1 balanced the held nodes but read +0.400 mV at slow and +0.194 mV at slow_cold. With
the netlist of drawing 1 edited at slow, the threshold was +0.065 mV with no wiring at all and
+0.034 mV with only the held nodes' wiring. The rest came from OUT running beside MIR
(7.65 fF) and X (8.2 fF) in the channel and the bus bands, which drawing 2 removed. At fast,
mirroring the held nodes' wiring exactly gave -0.263 mV and removing it gave -0.308 mV, so the
remaining differences in the table above are worth about 0.03 mV. At fast the drawn cell with
no wiring reads -0.217 mV and the schematic -0.080 mV, so most of the fast corner's offset
comes from the drawn devices and the wiring of OUT, X and MILLER, not from the held nodes.

## Planted fault

tests/faults/hold_switch_mismatch.patch draws Sb's PMOS at twice the width of Sf's, in the
script and in the schematic, so DRC and LVS still pass. It applies to the script of commit
6ca7a2d at its old line positions. The residue then reads -0.430 mV at typical (`signoff sim
signoff/albite.toml a2_decide --corner typical` on a patched copy), against +0.171 mV without
the fault, so the row is missed by only 0.03 mV.

## Not covered

Density and antenna rules were not run, and neither were resistance extraction or a LEF.
Mismatch was not simulated. The planted fault was run at typical only. The other benches of
signoff/albite.toml that simulate the drawn a2_cmp (a2_loop there, a1_loop, zero, convert and
the rest) were not rerun on this drawing.
The cell is not yet compact: the MIM band, with its two guards, is wider than the rows, and
about a third of the area north of the MIMs is empty.
