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
After each conversion A1 turns the code back into a voltage, and a third op-amp (A3)
samples and holds it as the analog output AOUT = VCM + z VREF/128, offset-free in either
polarity through a voltage-inverter switch (section III of the same paper). A
SystemVerilog sequencer runs the 11-clock conversion at 1 MHz, and level shifters carry
its switch drives from the 1.2 V logic to the 3.3 V switches.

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
          O1, VCM --> +---------------------+
                      | a3_sh: Ch, A3,      |--> AOUT
                      | voltage-inverter sw |
                      +---------------------+
   albite_ctrl --> ls_up, ls_up_late (one a lone gate), ls_co (one a changeover pair) --> every gate
   IBIAS --> bias --> A1, A2, A3
```

## Ports

| port | dir | domain | function |
| --- | --- | --- | --- |
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and the common ground |
| VDDD | supply | 1.08 to 1.32 V | logic and level-shifter inputs |
| VIN | in | 0 to VDDA | sensed rail, converted about VCM; driven from at most 1 kohm, as in every bench; a 10 kohm source fails the 1 LSB conversion error near full scale at x = y = 15 (seen at typical, extracted op-amps and arrays) |
| VCM, VREF | in | 1.5 V, 1.0 V | common mode and conversion reference, each from at most 100 ohm (the benches also decouple each with 1 nF) |
| IBIAS | in | 10 uA | bias current sunk by the IP |
| CLK, RST_N, START | in | VDDD | 1 MHz clock, asynchronous reset, start (held high converts back to back) |
| X_SIGN, X[3:0], Y[3:0] | in | VDDD | numerator and denominator, captured at START; Y = 0 is refused |
| Z_SIGN, Z[6:0], DONE, ERR | out | VDDD | result, held until the next DONE; ERR comes with DONE when Y = 0 |
| AOUT | out | VDDA | VCM + z VREF/128 of the last conversion, valid from 1 us after the clock that follows DONE until the next DONE; VCM after reset and after ERR; drives up to 10 pF and 100 kohm returned to a mid-rail of the load's own, never to the VCM pin |

VDDA must be up before or with VIN, VCM and VREF. VDDD may come first or last: while VDDD
is absent, every lone gate's shifter (ls_up, ls_up_late) holds its switch open and every
changeover shifter (ls_co) holds its pair on the idle side. With VDDD first, each shifter
input that the reset state holds high passes a little current into the absent VDDA rail
(at most 5.6 uA in all, at fast), which the powerup bench prints and bounds.

In the benches the sequencer runs in ngspice through d_cosim on Icarus. ngspice's Icarus
shim carries one 32-bit word a port, so the wrapper (rtl/albite_ctrl_cosim.sv) has one
input vector and two output words instead of a single output vector.

## Results

Every figure below comes from `signoff run` in .ci/run on a clean clone of commit
b1e5896, with the sample-and-hold and 35 level shifters (7 ls_up, 11 ls_up_late, 17
ls_co). The arrays and the three op-amps are drawn and simulated extracted (capacitance
only) in every bench; the level shifters and the bias block are schematics (kit
transistors with estimated wire loads), which is why signoff prints "met on the
schematic" for the whole-circuit rows. The run ended SIGNOFF PASS on a2_cmp, a3_sh,
xy_array and zf_array, and SIGNOFF OPEN on albite (67 of its 68 rows met, its four planted
faults caught, powerup_input_current missed) and on a1_ota (a1_ota_gbw missed); both
misses stand in signoff/pending. doc/datasheet.md holds every row at each corner, and
doc/layout.md what the extraction moved.

| figure | specification | result | source | bench, corner |
| --- | --- | --- | --- | --- |
| conversion error, vectors 1 to 8 | <= 1 LSB | 0.25 LSB worst, every code exact to the rounding (63, 126, -126, -12, -125, 1, -1, 127) | extracted op-amps and arrays | convert, typical |
| conversion error, vectors 1 to 8 | <= 1 LSB | 0.25 LSB worst, the same codes at every corner | extracted op-amps and arrays | convert, slow, slow_cold, fast |
| VDDA current over a conversion | <= 400 uA | 264 to 282 uA, A3 included | extracted op-amps and arrays | convert, typical |
| code at VIN = VCM, mean of 16 samples | within +-0.5 LSB | +0.0215 LSB (-0.0391 at slow and -0.0029 at slow_cold, outside CI on schematic op-amps before the S/H, doc/records.md) | extracted op-amps and arrays | zero, typical with mismatch |
| code at VIN = VCM, sigma of 16 samples | <= 0.3 LSB (stretch 0.1) | 0.0097 LSB at a 1/64 LSB step, so mostly the step (see signoff/pending) | extracted op-amps and arrays | zero, typical with mismatch |
| A1 phase margin, worst configuration | >= 60 deg | 78.3 deg, worst of the eleven configurations | extracted op-amps and arrays | a1_loop, slow |
| A1 open-loop DC gain, lowest configuration | >= 66 dB | 100.4 dB, reading about 3 dB low (see doc/failures.md) | extracted op-amps and arrays | a1_loop, slow_cold |
| A1 alone, open-loop gain and GBW into the SAMPLE load | >= 84 dB, >= 60 MHz at the slow corners (project rows) | 109.9 dB (slow); 46.7 MHz at slow, missed, 62.0 MHz at slow_cold | extracted A1 | a1_open, every corner |
| A1 settling to 0.5 LSB | <= 500 ns | 376 ns (slow), 324 ns (slow_cold) | extracted op-amps and arrays | settle, slow and slow_cold |
| A2 follower phase margin | >= 60 deg | 65.6 deg | extracted A2 | a2_loop, slow |
| A2 threshold after the hold | within +-0.4 mV (project row) | -0.324 mV (fast), +0.278 mV (slow) | extracted A2 | a2_decide, every corner |
| DNL of the model at x = y | <= 0.5 LSB | 0.054 LSB worst (0.045 to 0.054 over the corners) | model, extracted blocks | model_dnl, fast |
| error of the model over every x, y and sign | <= 1 LSB (project row) | 0.50 LSB, the rounding alone | model, extracted blocks | model_dnl, every corner |
| model against transistors | <= 1 LSB | 0 LSB, the same code on all 32 conversions | model against the extracted circuit | convert (post script), every corner |
| sequencer around the model | no failure, no unknown after reset | 0 failures in 1491 conversions, 0 unknown outputs | model and RTL | logic, no corner |
| sequencer through the stock flow | no violation, slack >= 0 | 0 violations, setup 8.44 ns, hold 0.14 ns (slow and fast Liberty, 5% derate), 35 switch outputs | routed logic | flow, no corner |
| AOUT against VCM + z VREF/128, 1 us after the hold | <= 0.5 LSB (project row) | 0.37 LSB worst (vector 3, slow); 0.21, 0.17 and 0.26 LSB at typical, slow_cold and fast | extracted op-amps and arrays | convert, vectors 2, 3, 6, 7, every corner |
| model's AOUT against the transistors' | <= 0.25 LSB (project row) | 0.22 LSB worst (vector 3, slow) | model against the extracted circuit | convert (post script), every corner |
| S/H inverter gain error at full scale | within +-0.15 LSB (project rows) | -0.051 LSB (fast) with its shifters; 0.095 LSB (slow) on the cell alone | extracted S/H | sh and sh_inverter, every corner |
| A3 phase margin and open-loop gain, 10 pF and 100 kohm | >= 60 deg, >= 66 dB (project rows) | 70.7 deg (fast), 75.0 dB (slow) | extracted S/H | sh_loop and sh, every corner |
| S/H store and hold settling, droop over 20 us | <= 0.1 LSB each (project rows) | 0.029, 0.012 and 0.027 LSB | extracted S/H | sh, every corner |
| S/H offset in each connection, 16 samples | mean within +-0.1 LSB, sigma <= 0.05 LSB (project rows) | follower +0.061 and 0.0022 LSB, inverter -0.042 and 0.0044 LSB | extracted S/H | sh_offset, typical with mismatch |
| A3 current | <= 60 uA (project row) | 59.0 uA (fast) | extracted S/H | sh, every corner |
| changeover shifter margins and delay | A-to-B and B-to-A >= 5 ns, delay <= 20 ns (project rows) | 6.48 and 6.67 ns (slow_cold), delay 19.36 ns (slow) | schematic | ls_co, every corner |
| input current at power-up, VDDD absent | <= 10 uA (project row) | missed: 41.9 uA into VCM at fast, 7.2 uA at slow (doc/failures.md) | extracted op-amps and arrays | powerup, slow and fast |
| VDDD into the VDDA pin, VDDA absent | printed, no limit | 2.4 uA (slow), 7.0 uA (fast) | extracted op-amps and arrays | powerup, slow and fast |

At slow_cold the operating point at t = 0, with every source at 0 V, needs ngspice's
transient fallback in convert and settle (and in the zero record at slow_cold), because the unselected top plate ytop1 is reached
only by capacitors and off gates and the matrix is singular at -40 C. With both supplies at
0 V no latch has a state to hold yet, so the fallback's start is the one that the runs
intend, and every figure of those runs is met. signoff notes it for both benches.

The drawn blocks on their own (signoff/xy_array.toml, zf_array.toml, a1_ota.toml,
a2_cmp.toml and a3_sh.toml): no DRC error in the kit's KLayout deck and an LVS match for
each. The extracted coupling from the summing nets to the switching nets is 0.00 aF in
xy_array (at most 270 aF; Magic stops a fringe field at the first shape of its own layer,
and no field solver was run) and 269 aF in zf_array (at most 380 aF). doc/layout.md and a
note for each block describe the drawings. The block rows of the shifters, A1, A2, the S/H
and the bias hold at the six crossings of doc/crossings.md, a record made on the schematic
op-amps and not repeated on the extracted ones.

## Using it

The machine needs `signoff`, the project's sign-off command. It is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also
needs ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog, Magic, KLayout, Python
3.11 with pytest, Verilator 5 for the model, Yosys and OpenROAD with ORFS under FLOW_HOME
for the sequencer's flow, and the IHP SG13G2 kit under PDK_ROOT.

One conversion at a vector of the specification's table (1 to 8) builds what the bench
needs, then prints its input, code and ideal on one line, and on vectors 2, 3, 6 and 7 and
any other input AOUT 1 us after its hold closes on a second (about four minutes at
typical):

    make convert VECTOR=2
    conversion: vector 2, sign 0, x 15, y 1, VIN - VCM 0.0657552 V, code 126, ideal 126.25, error 0.249999 LSB
    analog output: code 126, AOUT - VCM 0.984902 V, VREF 1 V, error 0.0674812 LSB

Any other input is given as X (an integer from -15 to 15), Y (0 to 15) and VIN in volts,
from 0 V to the corner's VDDA. VCM is 1.5 V, and the deck converts it as vector 0:

    make convert X=-7 Y=3 VIN=1.2
    conversion: vector 0, sign 1, x 7, y 3, VIN - VCM -0.3 V, code 90, ideal 89.6, error 0.4 LSB
    analog output: code 90, AOUT - VCM 0.703491 V, VREF 1 V, error 0.046866 LSB

The ideal is 128 x (VIN - VCM) / (y VREF), clipped at +-127, and the error is
|code - ideal|. Y = 0 is refused by the sequencer, as in silicon, so the line ends in ERR
with code 0 (`make convert X=1 Y=0 VIN=1.6` gives `... VIN - VCM 0.1 V, code 0, ERR`).
CORNER=slow, slow_cold or fast selects another corner, whose VDDA (3.0, 3.0 or 3.6 V)
then bounds VIN. An input out of range, or VECTOR given with X, Y and VIN, stops with
its reason before any simulation. The target ends with status 0 once the conversion has
run, whatever its error. signoff's output goes to build/convert.log and the run to
build/convert (CONVERT_OUT moves both).

Every test (the sequencer's testbench, the array netlists against their generator, the
layouts, the error budget, pytest, and `signoff run` on every configuration):

    make test

.ci/run installs what is missing, calls `make test`, prints signoff/pending and ends with
the core-minutes it used. `make crossings` runs the specification's crossings outside CI.
`make mismatch-record`, `make zero-slow-record`, `make transitions-record` and `make
model-records` make the records of doc/records.md and doc/model.md, and `make plots` draws the datasheet's curves again.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one leaf subcircuit a file, albite_core.spice on top; make_arrays.py writes the two arrays |
| layout/ | Magic Tcl for the five drawn blocks (xy_array, zf_array, a1_ota, a2_cmp, a3_sh), and the PNG script |
| rtl/ | albite_ctrl.sv (sequencer, SAR register, switch decode), its testbench, the d_cosim wrapper |
| flow/ | the sequencer's ORFS script, configuration and constraints, and the script that prints its figures |
| benches/ | ngspice decks, the logic glue and stimulus they share, and the measurement scripts |
| budget/ | the error budget from the expanded charge-balance equation and its inputs |
| model/ | the real-number charge-balance model, its Verilator run top, nominal parameters and parameter runs |
| tests/ | pytest for the measurement code, with cases/ and faults/ |
| doc/ | datasheet, design review, design failures, error budget, model, records, flow, crossings, layout notes, pictures and their scripts |
| signoff/ | albite.toml, the copied limits, the drawn blocks' own configurations, pending |
| crossings/ | the configuration of the crossings pass, outside CI |
| records/ | the configuration of the records too long for CI |

## Benches and their cost

One core each, on the extracted op-amps and arrays. .ci/run on a clean clone of commit
b1e5896 took 273.1 core-minutes (40.5 minutes on 8 cores), over the 180 allowed (see
signoff/pending, convert_cost and ci_cost). The same circuits with schematic op-amps read
133.2 to 210.2 on this machine (commits 4f1d6f1 to 00fe24a), so the machine's own speed
moves the figure by half. Magic extracts every finger and dummy as a device of its own,
which makes a block bench of one op-amp two to three times as costly and a whole-circuit
run about a tenth more (doc/layout.md). The times below are from the run of b1e5896
(from each run's deck to its log, eight runs sharing the machine).

| bench | form | cost |
| --- | --- | --- |
| convert | whole circuit with the logic, one conversion from 0 V supplies, to 11.3 us (vectors 1, 4, 5, 8) | 3.62 minutes on average (3.92 at most), 58 core-minutes for the 16 |
| convert (AOUT) | the same conversion run on to 1 us after the hold closes, 13.03 us (vectors 2, 3, 6, 7) | 4.18 minutes on average (4.48 at most), 67 core-minutes for the 16 |
| zero | command, four runs to the ZERO decision (1/64 LSB), one ngspice process each | about 4.6 minutes a sample, 73 minutes for the 16 samples |
| settle | whole circuit, x = -15, y = 1, to the MSB decision | 2.5 minutes at slow, 2.9 at slow_cold |
| powerup | whole circuit with buffers on VDDD, both supply orders, to the ZERO decision | 2.4 to 3.5 minutes a run (the most at fast, VDDA first), 11 minutes for the four |
| sh, sh_offset | a3_sh with its five shifters through the kit's buffer: store, sample and both holds from the opposite full scale, 20 us of droop; the offset alone with mismatch | about 21 seconds a corner; about 7 seconds a sample, 16 samples |
| sh_loop | command, A3's loop broken in a copy of a3_sh made from the netlist under test, double injection | about 3 seconds a corner |
| a1_loop | command, eleven AC runs with the arrays, A2, the S/H and the bias | about 1.8 minutes |
| model_dnl | command, four block decks, then 400 000 conversions on the model | about 65 seconds a corner |
| convert (post) | the four block decks and the run's vector on the model | about 6 seconds a run |
| a1_ota | A1 in a SAMPLE loop | about 1.4 minutes |
| a1_noise | A1's input noise for the budget's estimate; no row uses it, so it runs only by `signoff sim` | seconds |
| a2_loop, a2_decide | A2 follower loop, A2 through four conversions | seconds, about 2.2 minutes |
| ls_up, ls_co, ls_down, bias | shifter timing through the kit's buffer (ls_co with ls_up and ls_up_late beside it), decision shifter, mirrors | seconds |
| logic | command, the sequencer's testbench around the model (1491 conversions and the switch-order checks) and its reset test, in Icarus, at no corner | about 20 seconds |
| flow | command, the sequencer through the stock ORFS flow on two threads, then OpenROAD's timing at the slow and fast Liberty corners | about 2 minutes, 2.6 core-minutes |
| xy_coupling, zf_summing_coupling | extracted capacitances of each array | seconds, with DRC, LVS and extraction |
| a1_open, a2_loop, sh_inverter | each op-amp alone in its own configuration: A1 open loop by .ac in the SAMPLE load, A2's follower loop, the inverter hold with edge-driven gates | seconds a corner, with DRC, LVS and extraction |
