# albite-ratio

albite-ratio is a ratiometric telemetry converter for a power-management chip on IHP
SG13G2. It converts a sensed rail VIN, taken about VCM and scaled by a gain x/y from two
4-bit register words, into a sign-and-7-bit code

    z = round(128 x (VIN - VCM) / (y VREF)),  saturating at +-127,

by offset-free switched-capacitor charge balancing (Watanabe and Temes, "A
Switched-Capacitor Multiplier/Divider with Digital and Analog Outputs", section II-B).
One folded-cascode OTA (A1) forms Vx from the Cx and Cy arrays and then the trial levels
Vy from Cz against CF. A two-stage Miller op-amp (A2) first follows O1 and stores its
own offset on the hold pair Ca/Cb, then compares with its Miller capacitor switched out.
A SystemVerilog sequencer runs the 11-clock conversion at 1 MHz, and level shifters
carry its switch drives from the 1.2 V logic to the 3.3 V switches.

```
   VIN  VCM                                    VREF  VSS
    |    |                                       |    |
 +--v----v----+               SN         ZFT  +--v----v----+
 |  xy_array  |--Sxy per bit--+---------Szf---|  zf_array  |
 |  Cx, Cy    |               |               |  Cz, CF    |
 +-----^------+          +----v----+          +-----^------+
       |  Cy bottoms     |  a1_ota |  Sres       |  CF bottom
       +----------------<|  A1     |>------------+
                  VCM -->|         |-- O1 --+
                         +---------+        |
                                            Ca     Cb <-- VCM
                                            |      |
                                         +--v------v--+
                                         |   a2_cmp   |--> ls_down --> albite_ctrl
                                         |   A2, Cc   |
                                         +------------+
   albite_ctrl --> ls_up, ls_up_late (one per switch) --> every gate   IBIAS --> bias --> A1, A2
```

## Results

All figures come from the schematic (transistors, kit capacitors, estimated wire loads)
in `signoff sim` runs of signoff/albite.toml at the corner named. Nothing here is
extracted yet, and the model is not built yet.

| figure | specification | result | bench, corner |
| --- | --- | --- | --- |
| conversion error, vectors 1 to 8 | <= 1 LSB | 0.25 LSB worst (codes 63, 126, -126, -12, -125, 1, -1, 127) | convert, typical |
| conversion error, vectors 1 to 8 | <= 1 LSB | see below | convert, slow |
| VDDA current over a conversion | <= 400 uA | 213 to 235 uA | convert, typical |
| A1 phase margin, worst configuration | >= 60 deg | 84.2 deg (charge balance) | a1_loop, typical |
| A1 open-loop DC gain | >= 66 dB | 104.8 dB | a1_loop, typical |
| A1 settling to 0.5 LSB | <= 500 ns | 354 ns (SAMPLE transfer at x = 15, y = 1) | settle, slow |
| A2 follower phase margin | >= 60 deg | 69.2 deg | a2_loop, typical |
| code at VIN = VCM, mean and sigma | within 0.5 LSB, <= 0.3 LSB | not run yet | zero, typical with mismatch |

The project's own rows on the blocks (shifter margins, A2 decision time and hold residue,
A1 current, slew, swing and reset charge, the bias currents) are listed with their
figures in the sign-off report, spec/table.md.

## Using it

The machine needs `signoff`, the project's sign-off command. It is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also
needs ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog, Python 3.11 with pytest,
and the IHP SG13G2 kit under PDK_ROOT.

One conversion, printing the code, at a vector of the specification's table:

    make convert VECTOR=2

Every test (the sequencer's testbench, the array netlists against their generator, the
error budget, pytest, and `signoff run` on every configuration):

    make test

.ci/run installs what is missing, calls `make test` and prints signoff/pending.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one leaf subcircuit a file, albite_core.spice on top; make_arrays.py writes the two arrays |
| rtl/ | albite_ctrl.sv (sequencer, SAR register, switch decode), its testbench, the d_cosim wrapper |
| benches/ | ngspice decks, the logic glue and stimulus they share, and the measurement scripts |
| budget/ | the error budget from the expanded charge-balance equation and its inputs |
| tests/ | pytest for the measurement code, with cases/ and faults/ |
| doc/ | design review, design failures, error budget |
| signoff/ | albite.toml, the copied limits, pending |

## Benches and their cost

One core each, at typical unless said; the slow corners take longer.

| bench | form | cost |
| --- | --- | --- |
| convert | whole circuit with the logic, one conversion from 0 V supplies | about 4 minutes (the plan's 3 minutes is missed, see signoff/pending) |
| zero | command, seven runs to the ZERO decision, one ngspice process each | about 8 minutes a sample |
| settle | whole circuit, x = -15, y = 1, to the MSB decision | about 3 minutes |
| a1_loop | AC, ten configurations with the arrays, A2 and the bias | about 2 minutes |
| a1_ota | A1 in a SAMPLE loop | under 1 minute |
| a2_loop, a2_decide | A2 follower loop, A2 through four conversions | seconds, 30 seconds |
| ls_up, ls_down, bias | shifter timing, decision shifter, mirrors | seconds |
