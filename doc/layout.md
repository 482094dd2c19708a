# Layout

Five blocks of the core are drawn, each by one short Magic Tcl script under layout/ that
calls the kit's device generators, places the devices by rows and wires them on fixed
tracks. `make layout` writes build/layout/CELL.gds for each. Every block has a
configuration of kind analog of its own (signoff/CELL.toml with its limits file): no
error in the kit's KLayout DRC deck, an LVS match in netgen, Magic's capacitance-only
extraction, and a row on the block alone. signoff/albite.toml, the crossings and the
records simulate the five blocks as extracted in every bench. The level shifters, the
bias block and the top-level assembly (cells/albite_core.spice, with its wire estimates on
O1, SN and A2's output) are still schematics.

| block | size | devices (LVS) | row on the block alone | notes |
| --- | --- | --- | --- | --- |
| xy_array | 267 x 302 um | 78 | xy_coupling, 0.00 aF (<= 270 aF) | doc/layout_xy_array.md |
| zf_array | 139.0 x 134.6 um | 286 | zf_coupling, 269 aF (<= 380 aF) | doc/layout_zf_array.md |
| a1_ota | 84.1 x 145.5 um | 45 | a1_ota_gain, 109.9 dB at slow (>= 84 dB); a1_ota_gbw, 46.7 MHz at slow (>= 60 MHz, missed, signoff/pending) | doc/layout_a1_ota.md |
| a2_cmp | 103.4 x 122.6 um | 19 | a2_cmp_phase_margin, 65.6 deg at slow (>= 60 deg) | doc/layout_a2_cmp.md |
| a3_sh | 188.4 x 183.4 um | 34 | a3_sh_inverter_gain, 0.095 LSB at slow (within +-0.15 LSB) | doc/layout_a3_sh.md |

Magic extracts every finger as a device of its own and keeps the dummies, so the
extracted op-amps hold about three times the schematic's devices (145, 61 and 72 against
45, 19 and 34). That, with the wiring, makes a block bench of one op-amp two to three
times as costly, and a whole-circuit run about a tenth more.

## What the extraction moves

The schematic column is the clean-clone .ci/run of commit 00fe24a, with the arrays
extracted and the op-amps as schematics with estimated wire loads. The extracted column is
the clean-clone .ci/run of commit b1e5896, with all five blocks extracted. Worst over the corners unless a corner is named.

| figure | schematic op-amps | extracted op-amps | cause |
| --- | --- | --- | --- |
| code at VIN = VCM, mean of 16 samples, typical | -0.0098 LSB | +0.0215 LSB | A2's threshold after the hold moved by -0.10 to -0.27 mV with the drawn devices and the wiring on OUT, X and MILLER, and Sres leaves more charge (below) |
| A2 hold residue | +0.118, +0.156, +0.103, -0.057 mV | +0.171, +0.278, +0.133, -0.324 mV (typical, slow, slow_cold, fast) | the drawn pair's devices and the wiring on OUT, X and MILLER; the held nodes themselves are balanced within 0.3 fF (doc/failures.md) |
| A1 settling to 0.5 LSB, slow and slow_cold | 373 and 319 ns | 376 and 324 ns | about 125 fF of wiring on each fold node and 68 fF on O1 |
| A1 phase margin, worst configuration | 84.5 deg (slow) | 78.3 deg (slow) | the same wiring on the fold nodes and O1 |
| A1 open-loop gain, lowest configuration | 100.3 dB (slow_cold) | 100.4 dB (slow_cold) | set by the devices, which the drawing keeps |
| Sres charge (a1_reset_charge), typical | -0.078 fC | -0.310 fC | the reset gate's contacts sit 0.6 um from the gate to keep SN and O1 apart, so its junctions on SN and O1 are larger |
| A1 linearity at +1.05 V (a1_linear_positive), worst | -0.040 mV | -0.043 mV | no SN-O1 capacitance left in the extraction (1.58 fF in the first drawing, -2.40 mV) |
| A2 follower phase margin, worst | 67.8 deg (slow) | 65.6 deg (slow) | wiring on X, OUT and MILLER |
| S/H inverter gain error, worst | -0.138 LSB (fast) | -0.051 LSB (fast) | P1 carries about 15 fF extracted against 4 fF estimated, and the 12 fF balance MIM from P2 to the island takes it back |
| A3 phase margin, worst | 75.6 deg (fast) | 70.7 deg (fast) | wiring on FIRST (95 fF) and AOUT (94 fF) |
| S/H offset means, follower and inverter | -0.035 and -0.079 LSB | +0.061 and -0.042 LSB | the drawn store pair and its wiring (60 fF on inn, 64 fF on inp); not split further |
| AOUT error, worst | 0.397 LSB (vector 3, slow) | 0.366 LSB (vector 3, slow) | the balance MIM cancels most of the inverter's share |
| model's AOUT against the transistors', worst | 0.153 LSB | 0.217 LSB (vector 3, slow) | DA settling at slow, which the model leaves out (0.12 LSB at vector 2), and the inverter's (Cp1 - Cbal)/Ch, for which the model takes Cp1 from its block run (20.1 fF at typical) |
| supply current over a conversion, typical | 263 to 281 uA | 264 to 282 uA | |
| model grid error | 0.50 LSB | 0.50 LSB | |

The causes in the last column come from the extracted capacitances of each block
(signoff extract, listed in each block's note) and from the runs recorded in
doc/failures.md. They were not each isolated by a run of their own, except where
doc/failures.md says so.

## Not covered

No block has an outer guard ring around the whole of it; every device group has its
own. Density and antenna rules, resistance extraction and LEFs were not run. The shifters,
the bias block and the assembly of the core are not drawn, so the wiring between the
blocks is still the estimate in cells/albite_core.spice.
