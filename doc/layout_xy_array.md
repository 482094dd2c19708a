# xy_array layout

xy_array is drawn by layout/xy_array.tcl, which calls the kit's Magic generators for
cap_cmim, sg13_hv_nmos and sg13_hv_pmos and writes build/layout/xy_array.gds
(`make layout`). The cell is 267 um x 302 um. The capacitors form an 8 x 7 grid of
unit MIMs (21.6 um square, 22.8 um of Metal5) on a 29 um pitch, with the top gates in
a row to the north and the bottom gates in two rows to the south.

![xy_array](xy_array.png)

## Pattern

The 30 units of Cx and Cy fill the 6 x 5 core, and a ring of 26 dummies surrounds it.
North is up, D is a dummy.

```
D  D  D  D  D  D  D  D
D  x3 y3 x2 y2 x3 y3 D
D  y3 x1 y3 x3 y1 x3 D
D  x2 y2 x0 y0 y2 x2 D
D  x3 y1 x3 y3 x1 y3 D
D  y3 x3 y2 x2 y3 x3 D
D  D  D  D  D  D  D  D
```

Every bit of two or more units is built from pairs placed symmetrically about the centre
of the core, so its centroid lies exactly on it. The two one-unit bits cannot both sit
there, so x0 and y0 take the two middle units of the centre row and lie half a pitch
(14.5 um) west and east of it. Their mean still lies on the centre, but at x = y = 1 a
linear gradient along the rows appears in the ratio.

The dummies are whole units whose plates both join the VSS mesh. LVS drops them as
shorted dummies, so the schematic needs no lines for them.

## Shielding

Each 6.2 um gap between units holds a VSS mesh on TopMetal1, Metal5 and Metal4, tied
together at every crossing. Every top plate's TopMetal1 overhangs its own Metal5 by
0.6 um and so covers the slot between the plate and the Metal5 mesh. A TopMetal2 track
passing over another bit's unit therefore meets only top plates and VSS.

The two sides of the array are wired apart:

- Top plates leave on TopMetal2 tracks running north, one track a bit in each column,
  and drop onto eight TopMetal1 collectors. A Metal5 comb on VSS lies under the
  collectors. TopMetal2 then carries each bit to its top gate, where SN runs as the
  Metal3 bus of the row.
- Bottom plates leave on Metal3 tracks under the array, covered by their own plates and
  the Metal4 mesh, and run south to eight Metal2 collectors. Metal4 carries each bit down
  through the VCM row and on to the VIN and O1 row.

Nothing that switches during the transfer comes north of the array, and no summing
net goes south of it.

## Gates

Each weight has one transmission gate cell, N and P side by side with one finger a unit.
The generator's source and drain vias come 0.15 um from its gate bars, under the 0.21 um
of M2.b, so we switch them off and put a Via1/Via2 stack on every finger instead. The even strips land
on the cell's A strap (the plate side) and the odd ones on the Metal3 bus of the row
(SN, VCM, or VIN and O1). The guard rings feed a VSS rail on Metal1 and a VDDA rail on
Metal2 under each row. These rails join a VSS spine and a VDDA spine on the west side,
and the VSS spine also ties the mesh.

| port | layer | place |
| --- | --- | --- |
| SN, VCM, VIN | Metal3 | west end of the row's bus |
| O1 | Metal3 | east end of the O1 bus |
| XT0 to YO3, each with its _B | Metal2 | pad above each gate's N or P device |
| VSS | Metal1 | foot of the west spine |
| VDDA | Metal2 | foot of the west spine |

The gate pins sit at their gates inside the cell, not at its edge.

## Extracted figures

These figures are extracted by Magic (capacitance only) in `signoff run
signoff/xy_array.toml` on commit 3ce281f. The drawing has not changed since, and the
clean-clone .ci/run of commit 0ea8bd4 printed the same row figure (0.00 aF) and wiring
capacitance (2647 fF). The row's bench is xy_coupling, which runs
benches/array_coupling.py with `--skip-own` on the extracted netlist. The netlist is the
same at every corner, and the run printed the same figure at all four.

| figure | bound | result |
| --- | --- | --- |
| coupling from SN and the top plates to other bits' bottom plates, VIN, O1 and the bottom gates' lines | <= 270 aF | 0.00 aF |
| the same with the planted fault xy_track_over_header | caught above 270 aF | 2447.89 aF |
| DRC, kit's KLayout deck (main and maximal) | none | no violation |
| LVS | match | 78 devices, 54 ports |
| wiring capacitance, whole cell | | 2647 fF |
| top plate to its own bottom plate | | 3.276 fF a unit, every unit alike |
| top plate to VSS | | 20 to 38 fF a unit, by bit |
| SN to VSS | | 11.1 fF |
| top gates' lines (XT, YT) to SN and their own top plates | left out of the row | 18.8 fF |

The top gates' lines are left out because those gates switch only while A1 is in reset
or after Vx is held. Most of their 18.8 fF comes from the Metal3 straps crossing the
fingers.

Note that 0.00 aF is a figure of Magic's model, in which a fringe field stops at the
first shape of its own layer and at 8 um. The real field reaching through the 1.64 um
TopMetal1 slots is small but not zero, and no field solver was run. The load on the
summing node is a little above the planned half unit: at x = 15, y = 1 the selected
top plates and SN carry about 390 fF to VSS, or 0.56 of a unit.

## Planted fault

tests/faults/xy_track_over_header.patch runs every top-plate TopMetal2 track the whole
height of its column, on down across the bottom-plate header, which has no shield. DRC
and LVS still pass, and the coupling row reads 2447.89 aF.

## Not covered

Density and antenna rules were not run, and neither were resistance extraction or a LEF.
The coupling row needs the `--skip-own` option of benches/array_coupling.py.
