# zf_array layout

We draw zf_array with one Magic script, layout/zf_array.tcl. It calls the kit's generators for cap_cmim and the hv MOS, places the units on a common-centroid grid and wires them with straight lines on fixed tracks. `make layout` writes build/layout/zf_array.gds. The block is 139.0 um wide and 134.6 um tall (18 711 um²). The capacitor array fills a 111 um square in the north-west, the bottom-plate switches sit in one row under it, and Szf ends that row in the east.

![zf_array](zf_array.png)

## Pattern

The array is a grid of 18 by 18 MIM sites at a 5.88 um pitch. Each site holds a 4.08 um unit on a 5.28 um Metal5 bottom plate. The 16 by 16 core holds the 128 units of CF, the 127 units of Cz elements 1 to 7 and the half element, and a ring of 68 dummies surrounds it. North is up:

```
dddddddddddddddddd
d7FF67F56FF7F7FF7d
d6F77F747FF6FF7FFd
dFF5F4FFFFFFFF665d
d7653FF7F767537F7d
dFF7FF7F6FFFF647Fd
d7FF67FF7F6575F67d
dFF7F5F767F7FF64Fd
dFF6F7F7027FFF7FFd
dFF7FFF7217F7F6FFd
dF46FF7F767F5F7FFd
d76F5756F7FF76FF7d
dF746FFFF6F7FF7FFd
d7F735767F7FF3567d
d566FFFFFFFF4F5FFd
dFF7FF6FF747F77F6d
d7FF7F7FF65F76FF7d
dddddddddddddddddd
```

F is CF, 1 to 7 are the Cz elements, 0 is the half element and d is a dummy. Sites pair by point symmetry about the centre, so CF and elements 2 to 7 have their centroids exactly on the centre of the array. Elements 0 and 1 hold one site each, and the grid can put them no nearer than half a pitch off the centre in both directions: element 0 sits 4.2 um to the north-west, element 1 4.2 um to the south-east. The assignment of the other pairs was searched offline to spread every element and to match its second moments to those of the whole core (within 2.5% for CF and elements 4 to 7). The map is fixed in the script, which checks its counts.

The half element is one 2.89 um MIM with the generator's 0.6 um plate margin. Its TopVia1 field is cut to 77%, the least that still carries TopVia2, which trims its fringe to its own bottom plate.

## Wiring

Every core unit carries TopVia2 on its TopMetal1 pad, and TopMetal2 strips run along the 16 core rows and up core columns 1 and 16. We keep TopMetal1 out of the gaps between units, because a TopMetal1 strip there lies over the bottom plates' margins. In a trial it added about 0.13 fF a unit to the bottom plates, as much to the half unit as to a whole one. ZFT leaves on the first core row's strip, passes over the east dummies and comes down east of the bus rows onto Szf.

Each bottom plate has two Via4 in its margin, above and below its MIM, onto a Metal4 track under its column. A net has the same track offset in every column (fbot at the west edge of the plate, the half element in the middle), and its track runs from the net's last unit in that column down to the net's Metal3 bus row south of the array. The switches' drains rise on Metal2 to the same rows, and their sources and bodies drop to a second set of rows (VREF, VCM, O1, VSS, VDDA) under the switch row.

The switch row holds, from west to east, ZS, ZR and ZR_B for bits 0 to 7, then FC, FC_B, FO and FO_B, then Szf's PMOS and NMOS. Every device has its own guard ring, tied to VSS or VDDA.

## Dummies

The dummies have both plates on VSS, so LVS drops them as shorted dummies. Their bottom plates merge into one Metal5 band that reaches 3 um beyond the ring, and their top plates into one TopMetal1 ring. TopVia1 joins the two at the four corners, and one Metal4 riser at the west ties the band to the VSS bus row. Every core unit therefore sees a neighbour at the same pitch on all four sides.

## Shielding

- The bottom-plate tracks run under the Metal5 plates, so ZFT sees them only across the 0.6 um gaps between rows.
- ZFT crosses no bus row and no gate line. Outside the core it runs only on TopMetal2, over the VSS ring and then east of the bus rows.
- The gate lines run south from the bottom of each switch to the block's edge, and SN leaves Szf east on Metal3, so no gate line runs along SN.
- Szf is drawn as one finger a device, with source and drain contacts over 30% of the finger. Most of a switch's extracted gate coupling is from the gate to the Metal1 and Metal2 along its contacts. A first cut with three fingers and full contacts extracted 1.95 fF from SN and ZFT to ZF and ZF_B, against 0.26 fF now. The source and drain are silicided, so the shorter contacts should add little resistance. That is an estimate, because the extraction holds no resistance. LVS compares widths after merging fingers, so the schematic's ng = 3 still matches.

## Ports

| port | layer | place |
| --- | --- | --- |
| ZS0, ZR0, ZR0_B to ZS7, ZR7, ZR7_B | Metal2 | south edge, west to east by bit |
| FC, FC_B, FO, FO_B, ZF_B, ZF | Metal2 | south edge, east of the bit gates |
| VSS, VREF, VDDA | Metal3 | west ends of their bus rows |
| VCM, O1 | Metal3 | west ends of their rows, under FC and FO |
| SN | Metal3 | east edge, level with Szf |

## Extracted results

Every figure here is extracted. It comes from `signoff run signoff/zf_array.toml` on commit ef292e9, which ended SIGNOFF PASS, with Magic's capacitance-only extraction. The drawing has not changed since, and the clean-clone .ci/run of commit 0ea8bd4 printed the same row figure (269.18 aF, 129.18 aF from SN and 140.00 aF from ZFT) and wiring capacitance (1522 fF). The bench zf_coupling reads that one netlist, which no corner changes, so it runs with no_corners and its figure holds for typical and every other corner.

| check | result |
| --- | --- |
| DRC, the kit's KLayout decks (main and maximal) | no violation |
| LVS | 286 devices and 36 ports match, 68 shorted dummies dropped |
| wiring capacitance | 1522 fF |
| zf_summing_coupling (limit 380 aF) | 269 aF |

The limit is the budget's 0.05 LSB of parasitic coupling, 1.25 fC referred to SN, over a 3.3 V gate swing. The coupling is all at Szf:

| summing net | switching net | aF |
| --- | --- | --- |
| SN | ZF_B | 69.7 |
| SN | ZF | 59.5 |
| ZFT | ZF_B | 88.0 |
| ZFT | ZF | 43.6 |
| ZFT | O1 | 8.4 |

No coupling to ZR, ZS, FC, FO or VREF was extracted. Note that Szf switches only while A1 is in reset or after Vx is held, so the ZF and ZF_B shares should reach no result, but the row counts them.

The parasitics from ZFT to the bottom plates add to the elements. The weights below are (MIM + parasitic) / (CF + its parasitic) x 128, with the kit's typical 1.5 fF/um², so 24.97 fF a unit and 12.53 fF for the half element:

| bottom net | units | to ZFT (fF) | a unit (fF) | weight (LSB) |
| --- | --- | --- | --- | --- |
| fbot | 128 | 55.80 | 0.436 | |
| zbot7 | 64 | 28.19 | 0.440 | 64.011 |
| zbot6 | 32 | 14.56 | 0.455 | 32.024 |
| zbot5 | 16 | 7.34 | 0.459 | 16.014 |
| zbot4 | 8 | 3.87 | 0.483 | 8.015 |
| zbot3 | 4 | 1.88 | 0.469 | 4.005 |
| zbot2 | 2 | 0.92 | 0.460 | 2.002 |
| zbot1 | 1 | 0.45 | 0.450 | 1.001 |
| zbot0 | 0.5 | 0.34 | 0.687 | 0.507 |

The half element comes out 1.3% above half a unit (0.35% in the schematic), within the 2% that the architecture allows. The Cz elements take slightly more parasitic a unit than CF, partly because CF and element 7 have more units beside the dummies, where the TopMetal2 strips end. Together they give a gain error of 0.08 LSB at full scale, and the largest single element is 0.024 LSB high (element 6).

ZFT has 47.95 fF to VSS and 0.78 fF to VDDA. With the bottom plates (113.3 fF) and SN (0.52 fF, across Szf) it carries 162.7 fF of wiring capacitance in all.

## Not done

- Density and antenna rules were not run.
