# a1_ota layout

a1_ota is drawn by layout/a1_ota.tcl, which calls the kit's Magic generators for sg13_hv_nmos, sg13_hv_pmos and cap_cmim and writes build/layout/a1_ota.gds (`make layout`). The cell is 84.1 um wide and 145.5 um tall (11 962 um² by LVS). The devices sit in seven rows, NMOS in the south half and PMOS in the north, with the three MIMs in a row of their own at the south edge. Every row has a channel of Metal3 tracks north of it, and the nets that reach more than one channel, or leave the cell, climb on Metal4 spines along the west side. The reset switch Sres is a group of its own west of the spines, so that SN never enters a channel.

![a1_ota](a1_ota.png)

## Floor plan

North is up. Rows from south to north:

| row | contents |
| --- | --- |
| 1 | xtop_cap (BOOST_P), xbottom_cap (BOOST_N), xload (O1) |
| 2 | input pair, south half of the quad |
| 3 | input pair, north half of the quad |
| 4 | tail, xbias_n, NMOS cascodes, NMOS mirror |
| 5 | cascode-bias NMOS, top level shifters and their sinks, boost tails, top and bottom boost pairs |
| 6 | bias feeds, cascode-bias PMOS, bottom level shifters and their sources, boost loads |
| 7 | PMOS cascodes, xbias_p |
| 8 | fold sources |

A unit is one generator device with its own guard ring. Units of the same width in a group are placed so that their rings coincide, so a group has one ring, one tap and no gaps. The generator's gate via is switched off. We put a Via1 stack on the gate bar at the first finger, and run the Metal2 of every source and drain strip south over the bottom gate bar and the ring to two Metal3 straps (source, then drain), so that no Metal2 passes the gate pads. One Metal4 riser per terminal goes north from the strap, the gate pad or the ring tap to the net's track in the channel.

## Matching

The input pair is an ABBA quad in two rows. Each device is two units of 75 um (six fingers of 12.5 um), so 150 um as drawn, and each row ends in a two-finger dummy at both sides. A is xinput (INN), B is xinput_ref (VCM):

```
row 3:  D  B  A  D
row 2:  D  A  B  D
```

The other pairs are interdigitated by unit in one shared ring, with a dummy unit at each end:

| group | pattern | unit |
| --- | --- | --- |
| fold sources (xsource_mirror M, xsource_output O) | D M O O M M O O M D | 37 um, 4 x 9.25 um |
| PMOS cascodes | D M O O M D | 25 um, 2 x 12.5 um |
| tail | D T T D | 38 um, 4 x 9.5 um, l = 1 um |
| NMOS cascodes, NMOS mirror | D M O O M D each | 6 um, one finger |
| top and bottom boost pairs | D M O D M O D | 4 um, l = 1 um |
| level shifters, top and bottom | D M O D | 4 um |
| boost loads | D M O D M O D | 2 um, l = 1 um |

The level-shifter sinks and sources, the boost tails and the cascode-bias branches are placed as pairs or single units without dummies. A dummy has its gate, source and drain on its ring's rail (VSS or VDDA), and LVS drops it as a shorted device.

## Sres group

Any capacitance between SN and O1 lies across the feedback capacitor in every phase, so Sres is drawn to keep it as small as possible. The four devices (xreset_n, xreset_p and their half-size dummies xdummy_n and xdummy_p, which are circuit devices on SN) form a group west of the O1 spine, the outermost one, at the heights of rows 5 and 6:

```
          west                                     east
north:    SN column | xdummy_p   xreset_p [shield] O1 ----|VSS shield|--> O1 spine   (n-tap ring, VDDA)
                    |   RES        RES_B                  |          |
                    |   RES and RES_B tracks, Metal3 ----------------> RES, RES_B pins
                    |   RES_B      RES                    |          |
south:    SN column | xdummy_n   xreset_n [shield] O1 ----|VSS shield|--> O1 spine   (p-tap ring, VSS)
```

- Every device is one finger in its own ring, with the dummy as the west neighbour of its switch (5.16 um apart). The generator draws the source and drain contacts on Metal1 only (no Via1 strip) and over 20% of the width, and places them 0.6 um from the gate instead of 0.25 um.
- SN leaves each unit west on a 0.2 um Metal2 from a single Via1 at the middle of the contact, and climbs a Metal2 column 2.3 um west of the dummies. The dummy's two contacts are joined by Metal1 across its gate.
- O1 climbs at the middle of each switch's drain contact (Via1, a small Metal2 pad, Via2) and runs straight east on Metal3 to its spine, once in each row. There is no O1 column, so no O1 wire runs north or south inside the group.
- A shield lies on the gate of each switch between its SN and O1 contacts: a 0.2 um strip on Metal1 and Metal2 and a 0.4 um strip on Metal3, joined by Via1 and Via2. It is tied to the ring (VSS in the south, VDDA in the north) on the side away from the gate stub.
- A VSS shield 0.9 um wide on Metal4 and Metal5 stands between the group and the O1 spine, 0.4 um west of the spine, from 3 um south of the south row to 3 um north of the north row. It is tied to the south row's VSS rail by a Via3, and its two metals are joined by Via4 at both ends. The O1 and clock wires cross under it on Metal3.
- The NMOS gates are contacted on their north pads and the PMOS gates on their south pads. Their Metal2 stubs meet two Metal3 clock tracks between the rows, which leave east under the VSS shield and end in the RES and RES_B pins. No clock wire runs west of the dummies.
- Each ring is tied to its rail spine on Metal3, and one NWell spans both PMOS units.

The contacts 0.6 um from the gate give larger drain and source areas than the generator's default (about 8.9 um² on SN against 5.0 um²), which adds a few fF of junction capacitance to SN and O1 and does not change the schematic.

## Guard rings and wells

Every NMOS group has its p-tap ring on VSS, and every PMOS group its n-tap ring on VDDA. The kit's KLayout deck counted the n-wells of separate PMOS groups as different nets (NW.b1, NBL.c, NBL.d), because it does not follow the taps up to Metal4. One NWell rectangle therefore spans each PMOS row, as tall as its smallest group's well.

## MIMs

The MIMs are in the south row, away from the gate lines. xload is the easternmost, so that its top plate (O1) is not under the input pair. Under the quad it coupled about 16 aF to each of INN and VCM through the gate bars of row 2, and the boost MIMs now take that place. The channel north of the MIMs takes its tracks in the reverse order of the other channels, with O1 on the southern track and the rails next to row 2. The top plate (the first terminal: O1, BOOST_P, BOOST_N) leaves east on TopMetal1 and drops to Metal4 clear of the bottom plate. The bottom plate (VSS, VDDA, VSS) drops to Metal4 in its margin at the west. No wire runs over the plates.

## Ports

| port | layer | place |
| --- | --- | --- |
| INN, O1, VCM, IB, VDDA, VSS | Metal4 | foot of the net's spine, west of the rows |
| SN | Metal2 | foot of the SN column, west edge of the Sres group |
| RES, RES_B | Metal3 | east end of the clock tracks, 0.8 um west of the O1 spine |

FOLD_MIRROR, FOLD_OUTPUT, MIRROR, BOOST_P and BOOST_N are labelled on Metal3 at the west end of their first track. The port pins sit inside the cell and not on its edge.

## Extracted results

These come from `signoff run -j 2 signoff/a1_ota.toml` on the branch layout_a1, with Magic's capacitance-only extraction. The bench is benches/a1_open.sp, an .ac run of A1 alone at its reset operating point in the SAMPLE load of x = 15, y = 1, and takes about 4 s a corner.

| check | result |
| --- | --- |
| DRC, the kit's KLayout deck | no violation |
| LVS | match, 45 schematic devices (23 NMOS, 19 PMOS, 3 MIMs) after parallel units are merged and dummies dropped, 30 nets, 9 ports |
| wiring capacitance | 895 fF |
| a1_ota_gain (at least 84 dB) | 112.8 dB typical, 109.9 slow, 110.1 slow_cold, 112.3 fast |
| a1_ota_gbw (at least 60 MHz, slow corners) | 46.7 MHz slow (missed), 62.0 MHz slow_cold, with 62.9 typical and 81.0 fast for reference |

The schematic gives 48.4 MHz at slow in the same bench, so the miss is the design's: the load of about 2.4 pF on O1 with the cap corner at wcs needs more than the 0.8 mS that the pair gives at ss 125 C.

Extracted wiring capacitance on the nets that matter, to all other nets:

| net | fF | largest shares |
| --- | --- | --- |
| SN | 3.6 | VSS 1.9, VDDA 0.9, RES 0.44, RES_B 0.35, O1 none |
| INN | 30.4 | VSS 17.5, TAIL 5.4, FOLD_OUTPUT 5.2, VCM 2.3, BOOST_P 0.009, O1 none |
| O1 | 67.8 | VSS 19.9, VDDA 15.5, BOOST_N 9.8, FOLD_OUTPUT 8.2, BOOST_P 5.8 |
| FOLD_OUTPUT | 124.6 | VDDA 31.9, TAIL 21.7, FOLD_MIRROR 20.4, IB 13.1 |
| FOLD_MIRROR | 132.7 | VDDA 43.6, TAIL 25.7, FOLD_OUTPUT 20.4, IB 13.0 |
| BOOST_P | 84.0 | BOOST_N 17.3, TOP_DIODE 15.7, BOTTOM_DIODE 15.2, VDDA 11.3 |
| BOOST_N | 86.2 | BOOST_P 17.3, O1 12.8, VSS 12.2, SHIFT_SINK_OUTPUT 10.1 |

## SN to O1 coupling

The capacitance between SN and O1 is a feedback capacitor in parallel with Cy. In albite's a1_ota bench (x = y = 1) each 0.1 fF gives about 0.15 mV on a1_linear_positive and a1_linear_negative (limit 0.13 mV). The first drawing, with Sres in the generic rows and its strips run to Metal3 straps, carried 1.58 fF and read -2.40 and +2.37 mV. The steps below were each measured with `signoff extract signoff/a1_ota.toml a1_ota` and `signoff sim signoff/albite.toml a1_ota --corner typical`.

| drawing | SN-O1 fF | INN-O1 fF | linear positive mV | linear negative mV |
| --- | --- | --- | --- | --- |
| Sres in rows 5 and 6 | 1.578 | 0.016 | -2.40 | +2.37 |
| own group west of the spines, Metal1 contacts over the full width | 0.373 | 0.016 | -0.603 | +0.579 |
| contacts over 20% of the width | 0.111 | 0.016 | not run | not run |
| contacts 0.6 um from the gate | 0.083 | 0.016 | -0.170 | +0.145 |
| Metal1 shield on the switch gates | 0.041 | 0.016 | -0.107 | +0.082 |
| O1 on Metal3 from each drain, gate shields up to Metal3, VSS shield on Metal4 and Metal5 before the O1 spine | none | 0.016 | -0.046 | +0.022 |
| load MIM east of the input pair, O1 on the southern track north of the MIMs (as drawn) | none | none | -0.022 | -0.003 |

The last two drawings were also run at fast, where the schematic reads -0.036 mV on a1_linear_positive:

| drawing | linear positive mV | linear negative mV |
| --- | --- | --- |
| Metal1 shield on the switch gates | -0.137 | not recorded |
| shields on Metal3 to Metal5 | -0.070 | +0.037 |
| load MIM moved (as drawn) | -0.043 | +0.009 |

As drawn, Magic's extraction finds no capacitance between SN and O1 or between INN and O1 (it writes every coupling down to 1 aF). Both rows are met at typical and at fast, and the fast row is now within 7 uV of the schematic. The a1_reset_charge row reads -0.31 fC at typical and -0.18 fC at fast (limit 0.5 fC). One run of the a1_ota bench at two corners takes about 80 s with `-j 2`. In the clean-clone .ci/run of commit b1e5896 the rows read -0.027 and -0.0038 mV at slow and -0.042 and -0.0037 mV at slow_cold.

The 41 aF went in one step, with the shields on the gates, the Metal3 exit of O1 and the VSS shield drawn together, so the share of each was not measured. The group was not moved further west. The coupling through the gate overlaps and the junctions is in the device model and is the same as in the schematic. In the bench, INN and SN are the same node, so INN to O1 is a feedback capacitance too. It came from the O1 plate of xload, which lay under the gate bars of the input pair, with VCM to O1 as its mirror image.

## Planted fault

tests/faults/a1_boost_wrong_node.patch moves the gate of xtop_output from SHIFT_FOLD_OUTPUT to SHIFT_FOLD_MIRROR in layout/a1_ota.tcl and in cells/a1_ota.spice, so LVS of the patched copy still matches. Its layout hunk was moved to the current line numbers. On a patched copy of this drawing, `signoff run signoff/a1_ota.toml --only lvs` passed, and the extracted netlist holds xtop_output on SHIFT_FOLD_MIRROR. An earlier patched copy read model_grid_error 48.25 LSB in `signoff sim signoff/albite.toml model_dnl --corner typical`, against 0.75 LSB unpatched. The model run was not repeated on this drawing.

## Not covered

- Density and antenna rules were not run, nor resistance extraction or a LEF.
- No mismatch samples of A1 alone were run. albite's rows on this drawing (a1_ota, a1_loop, model_dnl at every corner) are in the clean-clone .ci/run of commit b1e5896 (doc/datasheet.md); the model's grid error read 0.50 LSB at every corner there.
- No outer guard ring encloses the whole cell, only one ring per group.
