# a1_ota layout

a1_ota is drawn by layout/a1_ota.tcl, which calls the kit's Magic generators for sg13_hv_nmos, sg13_hv_pmos and cap_cmim and writes build/layout/a1_ota.gds (`make layout`). The cell is 82.6 um wide and 149.5 um tall (12 005 um² by LVS). The devices sit in seven rows, NMOS in the south half and PMOS in the north, with the three MIMs in a row of their own at the south edge. Every row has a channel of Metal3 tracks north of it, and the nets that reach more than one channel, or leave the cell, climb on Metal4 spines along the west side.

![a1_ota](a1_ota.png)

## Floor plan

North is up. Rows from south to north:

| row | contents |
| --- | --- |
| 1 | xload (O1), xtop_cap (BOOST_P), xbottom_cap (BOOST_N) |
| 2 | input pair, south half of the quad |
| 3 | input pair, north half of the quad |
| 4 | tail, xbias_n, NMOS cascodes, NMOS mirror |
| 5 | Sres NMOS half and its dummy, cascode-bias NMOS, top level shifters and their sinks, boost tails, top and bottom boost pairs |
| 6 | Sres PMOS half and its dummy, bias feeds, cascode-bias PMOS, bottom level shifters and their sources, boost loads |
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

Sres is drawn as two single-finger devices, xreset_n (2 um) and xreset_p (4.5 um), each with its half-size dummy (xdummy_n, xdummy_p, which are circuit devices on SN) as its west neighbour. They sit at the west end of rows 5 and 6, next to the SN spine, and SN takes the southernmost track of both channels, with the rail track between it and the other nets. O1, RES and RES_B take the northern tracks, and their spines are the outermost in the west.

## Guard rings and wells

Every NMOS group has its p-tap ring on VSS, and every PMOS group its n-tap ring on VDDA. The kit's KLayout deck counted the n-wells of separate PMOS groups as different nets (NW.b1, NBL.c, NBL.d), because it does not follow the taps up to Metal4. One NWell rectangle therefore spans each PMOS row, as tall as its smallest group's well.

## MIMs

The MIMs are in the south row, away from the gate lines. The top plate (the first terminal: O1, BOOST_P, BOOST_N) leaves east on TopMetal1 and drops to Metal4 clear of the bottom plate. The bottom plate (VSS, VDDA, VSS) drops to Metal4 in its margin at the west. No wire runs over the plates.

## Ports

| port | layer | place |
| --- | --- | --- |
| INN, SN, O1, VCM, RES, RES_B, IB, VDDA, VSS | Metal4 | foot of the net's spine, west of the rows |

FOLD_MIRROR, FOLD_OUTPUT, MIRROR, BOOST_P and BOOST_N are labelled on Metal3 at the west end of their first track. The port pins sit inside the cell, at the spines, and not on its edge.

## Extracted results

These come from `signoff run signoff/a1_ota.toml` on the branch layout_a1, with Magic's capacitance-only extraction. The bench is benches/a1_open.sp, an .ac run of A1 alone at its reset operating point in the SAMPLE load of x = 15, y = 1, and takes about 4 s a corner.

| check | result |
| --- | --- |
| DRC, the kit's KLayout deck | no violation |
| LVS | match, 45 schematic devices (23 NMOS, 19 PMOS, 3 MIMs) after parallel units are merged and dummies dropped, 9 ports |
| wiring capacitance | 978 fF |
| a1_ota_gain (at least 84 dB) | 112.9 dB typical, 109.9 slow, 110.2 slow_cold, 112.3 fast |
| a1_ota_gbw (at least 60 MHz, slow corners) | 46.5 MHz slow (missed), 61.7 MHz slow_cold |

The schematic gives 48.4 MHz at slow in the same bench, so the layout costs about 4% and the miss is the design's: the load of about 2.4 pF on O1 with the cap corner at wcs needs more than the 0.8 mS that the pair gives at ss 125 C.

Extracted wiring capacitance on the nets that matter, to all other nets:

| net | fF | largest shares |
| --- | --- | --- |
| SN | 14.7 | VDDA 4.0, VSS 3.9, RES 2.3, RES_B 2.2, O1 1.6 |
| INN | 30.5 | VSS 17.7, TAIL 5.4, FOLD_OUTPUT 5.2, VCM 2.3 |
| O1 | 84.0 | VDDA 16.6, BOOST_N 15.2, VSS 14.4, FOLD_OUTPUT 8.4 |
| FOLD_OUTPUT | 128.0 | VDDA 32.0, FOLD_MIRROR 22.2, TAIL 21.8, IB 13.2 |
| FOLD_MIRROR | 135.9 | VDDA 43.7, TAIL 25.8, FOLD_OUTPUT 22.2, IB 13.0 |
| BOOST_P | 90.7 | TOP_DIODE 18.3, BOTTOM_DIODE 17.8, BOOST_N 17.7, VDDA 11.5 |
| BOOST_N | 93.3 | BOOST_P 17.7, O1 15.2, VSS 12.4, SHIFT_SINK_OUTPUT 11.4 |

The 1.6 fF from SN to O1 is a feedback capacitor in parallel with Cy. In the a1_ota bench (x = y = 1) it turns into a gain error of 0.22%, so a1_linear_positive and a1_linear_negative read -2.40 and +2.37 mV on the extracted cell against -0.02 and -0.006 mV on the schematic (limit 0.13 mV, which allows about 0.09 fF). Most of it lies between the source and drain strips and risers of the two Sres halves, which no drawing of Sres can remove.

## Planted fault

tests/faults/a1_boost_wrong_node.patch moves the gate of xtop_output from SHIFT_FOLD_OUTPUT to SHIFT_FOLD_MIRROR in layout/a1_ota.tcl and in cells/a1_ota.spice, so LVS of the patched copy still matches. On a patched copy, `signoff sim signoff/albite.toml model_dnl --corner typical` read model_grid_error 48.25 LSB (A1 gain 62.3 dB in the model's block run), against 0.75 LSB on the unpatched worktree. The patched copy was taken one commit before Sres became single fingers, a change that the patch does not touch.

## Not covered

- Density and antenna rules were not run, nor resistance extraction or a LEF.
- The rows were run at the four corners of signoff/a1_ota.limits.toml, with no mismatch samples.
- No outer guard ring encloses the whole cell, only one ring per group.
