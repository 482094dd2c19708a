# albite-ratio datasheet

albite-ratio is a ratiometric telemetry converter for a power-management chip on IHP
SG13G2. It converts a sensed rail VIN, taken about VCM and scaled by a gain x/y from two
4-bit words, into a sign-and-7-bit code

    z = round(128 x (VIN - VCM) / (y VREF)),  saturating at +-127,

with no offset trim. One conversion takes 11 clocks of a 1 MHz clock. The converter
balances charge among binary cap_cmim arrays (Watanabe and Temes, "A Switched-Capacitor
Multiplier/Divider with Digital and Analog Outputs", section II-B). A folded-cascode OTA
(A1) forms Vx = VCM + s (x/y) (VIN - VCM) from the Cx and Cy arrays and then the trial
levels Vy from Cz against CF. A two-stage Miller op-amp (A2) first follows O1 and stores
its own offset on a hold pair, then compares Vx with Vy with its Miller capacitor switched
out. A1 stores its own offset on Cy or CF while it is in reset, so neither offset reaches
the code. After each conversion A1 gives |z| back as a voltage, and a third op-amp (A3)
samples and holds it as AOUT = VCM + z VREF/128, through a follower connection for z >= 0
and a voltage-inverter connection for z < 0, with its own offset stored on a capacitor
pair (section III of the same paper). A SystemVerilog sequencer on sg13g2_stdcell runs
the conversion, and 35 level shifters carry its 35 switch drives from the 1.2 V logic to
the 3.3 V switches: one for each lone gate, and one for each changeover pair of
bottom-plate gates.

## Main figures

From .ci/run on a clean clone of commit b1e5896, at the
four corners: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 125 C), slow_cold (ss, 3.0 V,
-40 C) and fast (ff, 3.6 V, -40 C), with VDDD at 1.2, 1.08, 1.08 and 1.32 V. Every limit
is the specification's. The op-amps (A1, A2, A3 with the S/H) and the arrays are drawn and
simulated as extracted (capacitance only); the level shifters and the bias block are
schematics.

| figure | limit | result | source |
| --- | --- | --- | --- |
| conversion error, eight vectors, every corner | <= 1 LSB | 0.25 LSB worst, every code exact to the rounding (63, 126, -126, -12, -125, 1, -1, 127) | extracted op-amps and arrays |
| VDDA current over a conversion, typical, A3 included | <= 400 uA | 264 to 282 uA | extracted op-amps and arrays |
| code at VIN = VCM, 16 mismatch samples, typical | mean within +-0.5 LSB, sigma <= 0.3 LSB | mean +0.0215 LSB, sigma 0.0097 LSB at a 1/64 LSB step | extracted op-amps and arrays |
| the same at slow and slow_cold, outside CI (doc/records.md, commit 0083864, schematic op-amps, before the S/H) | mean within +-0.5 LSB, sigma <= 0.3 LSB | mean -0.0391 and -0.0029 LSB, sigma 0.0099 and 0.0094 LSB | extracted arrays |
| A1 phase margin and DC gain with the arrays as load, the DA half clock with Ch included | >= 60 deg, >= 66 dB | 78.3 deg (slow), 100.4 dB (slow_cold) | extracted op-amps and arrays |
| A1 alone, open-loop gain and GBW into the SAMPLE load (project rows) | >= 84 dB, >= 60 MHz at the slow corners | 109.9 dB (slow); GBW 46.7 MHz at slow, missed (signoff/pending), 62.0 MHz at slow_cold | extracted A1 |
| A1 settling to 0.5 LSB, slow at 3.0 V | <= 500 ns | 376 ns (125 C), 324 ns (-40 C) | extracted op-amps and arrays |
| A2 follower phase margin with the hold pair | >= 60 deg | 65.6 deg (slow) | extracted A2 |
| model DNL at x = y | <= 0.5 LSB | 0.045 to 0.054 LSB | model, extracted blocks |
| model against transistors, eight vectors, every corner | <= 1 LSB | 0 LSB, the same code on every run | model against the extracted circuit |
| sequencer | no failure, no unknown after reset, no violation or negative slack | 0 failures in 1491 conversions, 0 unknowns, 0 violations, setup 8.44 ns, hold 0.14 ns | model and RTL, routed logic |
| AOUT against VCM + z VREF/128, vectors 2, 3, 6 and 7, every corner (project row) | <= 0.5 LSB | 0.37 LSB worst (vector 3, slow) | extracted op-amps and arrays |
| model's AOUT against the transistors' (project row) | <= 0.25 LSB | 0.22 LSB worst (vector 3, slow) | model against the extracted circuit |
| S/H with its shifters: inverter gain error, A3 margin, gain and current, every corner (project rows) | <= 0.15 LSB, >= 60 deg, >= 66 dB, <= 60 uA | -0.051 LSB (fast), 70.7 deg (fast), 75.0 dB (slow), 59.0 uA (fast) | extracted S/H |
| S/H offset, 16 mismatch samples, typical (project rows) | mean within +-0.1 LSB, sigma <= 0.05 LSB | follower +0.061 and 0.0022 LSB, inverter -0.042 and 0.0044 LSB | extracted S/H |

The records outside CI (doc/records.md and doc/model.md) add conversions under mismatch,
the first transitions around zero, the full transfer curve and the error over 1,000
capacitor draws.

## Ports

| port | direction | domain | function |
| --- | --- | --- | --- |
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and common ground |
| VDDD | supply | 1.08 to 1.32 V | logic and level-shifter inputs |
| VIN | in | 0 V to VDDA | sensed rail, converted about VCM; driven from at most 1 kohm, as in every bench; a 10 kohm source fails the 1 LSB conversion error near full scale at x = y = 15 (seen at typical, extracted op-amps and arrays) |
| VCM | in | 1.5 V | common mode and A1/A2 reference, from at most 100 ohm (the benches also decouple it with 1 nF) |
| VREF | in | 1.0 V | conversion reference, from at most 100 ohm (the benches also decouple it with 1 nF) |
| IBIAS | in | 10 uA | bias current sunk by the IP, at most 2.0 V on the pin |
| CLK | in | VDDD | 1 MHz clock, both edges used |
| RST_N | in | VDDD | asynchronous reset, active low |
| START | in | VDDD | starts a conversion at the next rising edge in IDLE; held high converts back to back |
| X_SIGN, X[3:0] | in | VDDD | numerator, sign and magnitude, captured at START |
| Y[3:0] | in | VDDD | denominator 1 to 15, captured at START |
| Z_SIGN, Z[6:0] | out | VDDD | result, sign and magnitude, held until the next DONE |
| DONE | out | VDDD | high for one clock when Z is new |
| ERR | out | VDDD | high with DONE when Y = 0, which is not converted (Z = 0) |
| AOUT | out | VDDA | VCM + z VREF/128 of the last conversion, held (see Analog output) |

VDDA must be up before or with VIN, VCM and VREF. VDDD may come first or last: while VDDD
is absent, every lone gate's shifter holds its switch open, and every changeover shifter
holds its pair on the idle side, so each Cx, Cy and CF bottom sits on VCM and each Cz
bottom on its idle level.

## Power-up

Both supply orders, with 2 us ramps, at slow and fast (`signoff sim signoff/albite.toml
powerup --corner slow,fast` in .ci/run on commit b1e5896, with the extracted op-amps and arrays):

| condition | figure | slow | fast |
| --- | --- | --- | --- |
| VDDA, VIN, VCM and VREF ramping together, VDDD absent | largest current into VIN, VCM or VREF | 7.2 uA | 41.9 uA |
| VDDD up, VDDA held at 0 V, inputs at 0 V | largest current that VDDD drives into the VDDA pin | 2.4 uA | 7.0 uA |
| VDDD up, VDDA held at 0 V, inputs at 0 V | largest VDDD current | 4.8 uA | 7.9 uA |
| either order, then a conversion at x = y = 1 | sign decision | right | right |

With VDDD first, every shifter whose input the reset state holds high passes a current
from VDDD into the VDDA rail. The figures above hold with the VDDA pin at 0 V; a VDDA
left floating would be charged by that current, so VDDA must be held low or driven while
VDDD is up. The 41.9 uA into VCM at fast is a peak of about 10 ns when the changeover
shifters' idle gates turn on as VDDA passes about 0.75 V; it is over the 10 uA that the
project set for this row and stays open (doc/failures.md).

## Conversion

Each clock's high half is phase 1 and its low half phase 2. On every clock edge the gates
that open are open before any gate closes, and the bottom plates and the xy top gates move
about 5 ns after A1's reset and A2's hold.

| clock | state | what happens |
| --- | --- | --- |
| 0 | SAMPLE | A1 in reset with the selected Cx and Cy bits on SN; in phase 2 the bits change over, so O1 = Vx |
| 1 | ZERO | A2 holds Vx; A1 resets against CF, then O1 = VCM and A2 decides the sign |
| 2 | POLARITY | A1 in reset while Cz moves to the zero state of the sign |
| 3 to 9 | BIT6 to BIT0 | each edge keeps or drops the last trial and applies the next; A2 decides in phase 2 |
| 10 | DONE and DA | Z and DONE valid; A1 back in reset, A2 a follower again, A3 stores its offset; in phase 2 A1 gives VCM + \|z\| VREF/128 and Ch samples it |

START while busy is ignored. RST_N low returns the converter to IDLE within one clock,
with A1 in reset and every bottom plate at its idle level. X = 0 gives Z = 0. Beyond full
scale A1 clips and every trial keeps its sign, so Z = +-127.

## Analog output

In the DONE clock A1 resets as after every conversion, and in its second half (the DA
half clock) it moves the CF bottom to O1 and the Cz bits of |z| from VREF to VSS, so
O1 = VCM + |z| VREF/128 with the same capacitor ratios and the same offset store as the
conversion. A3 runs as a follower for the whole DONE clock and stores its offset on a pair
of equal capacitors, one in series with each input. Ch (5.5 pF) samples O1 against VCM in
the DA half clock, its top plate P1 on O1 and its bottom plate P2 on VCM. At the next
rising edge the store and P2's gate open first, P1's gate after it, and then the hold
connection of z's sign closes:

- z >= 0, follower: P2 to A3's inverting side, P1 to AOUT, so AOUT = VCM + (Va - VCM).
- z < 0, voltage inverter: the plates change places, so AOUT = VCM - (Va - VCM)(Ch + Cp1)/(Ch + Cbal),
  where Cp1 is the stray of P1 (about 15 fF of wiring, gates and the plate's edge, 0.3% of
  Ch) and Cbal a 12 fF MIM from P2 to the island, which takes back the stray's share in the
  inverter connection and is shorted in the follower connection.

| interval | AOUT |
| --- | --- |
| from 1 us after the rising edge that ends DONE until the next DONE rising edge | VCM + z VREF/128 of the last conversion |
| the DONE clock | VCM plus A3's offset, while A3 stores it |
| the first microsecond of a hold | settling towards the new value |
| after RST_N, until the first DONE | VCM plus A3's offset (A3 storing) |
| after a conversion refused with ERR | VCM, since the DA converts Z = 0 |
| while VDDD is absent | undefined; every S/H gate is open and AOUT may sit at either rail |

The held value droops by 0.027 LSB at most over 20 us of hold (sh at slow, 125 C), within
the 0.1 LSB allowed. A longer idle needs a new conversion to refresh it.

AOUT drives up to 10 pF and 100 kohm. Return the load to a mid-rail of its own, never to
the VCM pin: 10 uA through VCM's source resistance (100 ohm in the benches) moves the VCM
that the next conversion uses by 1 mV, 1.9 LSB at x = 15, y = 1. Every bench returns the
load to a 1.5 V source of its own.

AOUT's error against VCM + z VREF/128 is allotted 0.5 LSB in four shares. The figures
below are the worst over the four corners in .ci/run on a clean clone of commit b1e5896,
with the extracted op-amps and arrays, except the first, which is the model's.

| share | allotted | measured | run |
| --- | --- | --- | --- |
| DA ratios (the arrays, as in the conversion) | 0.1 LSB | 0.083 LSB at code 126, the model's DA with the extracted ratios | model-records, typical |
| settling and A3's finite gain | 0.1 LSB | about 0.12 LSB of DA settling at slow (below); A3's gain 75.0 dB or more (0.02 LSB) | convert, sh |
| inverter gain, (Cp1 - Cbal)/Ch | 0.15 LSB | -0.051 LSB (fast) | sh, every corner |
| offset, injection and droop | 0.15 LSB | offset mean +0.061 LSB (follower) and -0.042 LSB (inverter), sigma under 0.005 LSB; droop 0.027 LSB | sh_offset, 16 samples at typical; sh |
| total, transistors with the logic acting | 0.5 LSB | 0.37 LSB (vector 3, slow) | convert, vectors 2, 3, 6 and 7 |

At slow, A1 slews the DA step into Ch through P1's gate and O1 is still settling at the
end of the DA half clock. Vectors 2 and 3 read +126.20 and -126.37 LSB there, against the
model's +126.08 and -126.15 LSB, so Ch held about 0.12 LSB more than the model's DA level,
and the settling share is overrun by about 0.02 LSB. The total stays within its row at
every corner, with the least margin for negative full-scale codes.

## Curves

A conversion of vector 2 (x = 15, y = 1, VIN - VCM = 65.76 mV, code 126) at typical, with
the extracted op-amps and arrays (`signoff sim signoff/albite.toml convert --corner typical --at
vector=2` in `make plots` on commit 3378597): O1 holds Vx at about 2.49 V at the end of
SAMPLE, returns to VCM in ZERO and POLARITY, and climbs towards Vx with each kept trial.
In DONE it resets, and in the DA half clock it gives VCM + 126 VREF/128 for Ch.

![O1 over one conversion](o1_conversion.png)

A1's loop gain in each of its eleven configurations (the DA half clock with Ch on O1
among them), extracted, with the extracted arrays, A2 and the S/H as its load, at slow
(`signoff sim signoff/albite.toml a1_loop --corner slow` on commit 3378597). The worst
phase margin is 78.8 deg.

![A1 loop gain](a1_loop.png)

A1's settling after the three hardest steps of a conversion at x = -15, y = 1 (the
SAMPLE transfer at the smallest feedback factor, the POLARITY reset into the negative zero
state and the MSB trial), at slow and slow_cold on the extracted op-amps and arrays (`signoff sim
signoff/albite.toml settle --corner slow,slow_cold` on commit 3378597). The band is 0.5 LSB.

![settling](settle.png)

The model's transfer curve and DNL at x = y = 1, with the extracted capacitor ratios and
the extracted blocks' figures at typical (`make model-records` on commit b1e5896). The
worst DNL is 0.049 LSB (code -63) and the worst INL 0.030 LSB (code -63).

![transfer and DNL](transfer.png)

The sample-and-hold at code -126 (vector 3, x = -15, y = 1) at typical, with the
extracted op-amps and arrays (`make plots`, `signoff sim signoff/albite.toml convert --corner typical
--at vector=3` on commit 3378597): A3 stores from 11 us, O1 moves to VCM + 0.984 V in the
DA half clock and Ch's plates follow it, and at 12 us the inverter connection takes P1 to
VCM and AOUT to VCM - 0.986 V within about 300 ns.

![S/H at a negative code](aout_hold.png)

The model's AOUT error against code at x = y = 1, at typical with the extracted capacitor
ratios and A3's block figures (`make model-records` on commit b1e5896). The negative codes
carry the inverter's (Cp1 - Cbal)/Ch on top of the DA ratios, -0.208 LSB at code -126, and
the positive ones the DA ratios alone, 0.083 LSB at most.

![model AOUT error](aout_error.png)

The five drawn blocks (doc/layout.md and a note for each block).

![xy_array](xy_array.png)
![zf_array](zf_array.png)
![a1_ota](a1_ota.png)
![a2_cmp](a2_cmp.png)
![a3_sh](a3_sh.png)

`make plots` reruns the benches behind the first three pictures and the S/H waveform and
draws them again, and `make model-records` draws the model's transfer and AOUT error.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the
converter's noise is an estimate. The error budget (doc/budget.md) takes the kT/C of the
SN reset and of the Cx sampling, and A1's white noise over the SAMPLE loop's bandwidth,
and gives 0.096 LSB rms at x = 15, y = 1 and 125 C (`make budget`). A1's input-referred density is
16.4 nV/rtHz at 1 MHz from .noise at slow (ss, 125 C, on the schematic A1 before it was
drawn, `signoff sim signoff/albite.toml a1_noise --corner slow`); the noise has not been
run again on the extracted A1.

## Figures

Every row that signoff judges, with its worst value at each corner. The arrays and the
three op-amps are drawn and simulated extracted (capacitance only) in every bench, and
the level shifters and the bias block are schematics (kit devices with estimated wire
loads). The rows a1_ota_gain, a1_ota_gbw, a2_cmp_phase_margin and a3_sh_inverter_gain
come from the blocks' own configurations, on each block alone. Model rows use the
capacitors of the extracted arrays and the block figures of their own corner.
Rows without a corner value run at typical alone, or at no corner (logic, flow), or at
the two process ends (powerup).

<!-- figures: begin -->
<!-- written by doc/figure_table.py from the values.csv of .ci/run on a clean clone of commit b1e5896 (signoff run of albite, a1_ota, a2_cmp, a3_sh, xy_array and zf_array) -->

| row | limit | typical | slow | slow_cold | fast | unit | source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| convert_typical | <= 1 | 0.25 |  |  |  | LSB | extracted op-amps and arrays |
| convert | <= 1 | 0.25 | 0.25 | 0.25 | 0.25 | LSB | extracted op-amps and arrays |
| supply_current | <= 400 | 281.7 |  |  |  | uA | extracted op-amps and arrays |
| zero_code_mean | >= -0.5 and <= 0.5 (mean of 16) | 0.02148 |  |  |  | LSB | extracted op-amps and arrays |
| zero_code_sigma | <= 0.3 (sigma of 16) | 0.009674 |  |  |  | LSB | extracted op-amps and arrays |
| zero_code_sigma_stretch | <= 0.1 (sigma of 16), stretch | 0.009674 |  |  |  | LSB | extracted op-amps and arrays |
| a1_phase_margin | >= 60 | 85.28 | 78.35 | 85.82 | 83.94 | deg | extracted op-amps and arrays |
| a1_dc_gain | >= 66 | 101.9 | 100.9 | 100.4 | 101.4 | dB | extracted op-amps and arrays |
| a1_settle | <= 500 |  | 376.3 | 323.8 |  | ns | extracted op-amps and arrays |
| a2_phase_margin | >= 60 | 66.84 | 65.62 | 67.68 | 67.24 | deg | extracted A2 |
| model_dnl | <= 0.5 | 0.04892 | 0.04471 | 0.04471 | 0.05409 | LSB | model, extracted blocks |
| model_agreement | <= 1 | 0 | 0 | 0 | 0 | LSB | model against the extracted circuit |
| logic_bench | <= 0 | 0 |  |  |  | count | model, RTL |
| logic_reset | <= 0 | 0 |  |  |  | count | model, RTL |
| flow_violations | <= 0 | 0 |  |  |  | count | routed logic |
| flow_setup_slack | >= 0 | 8.443 |  |  |  | ns | routed logic |
| flow_hold_slack | >= 0 | 0.1409 |  |  |  | ns | routed logic |
| bias_a1 | >= 9.5 and <= 10.5 | 9.883 | 9.878 | 9.87 | 9.889 | uA | schematic |
| bias_a2 | >= 9.5 and <= 10.5 | 9.883 | 9.878 | 9.87 | 9.889 | uA | schematic |
| bias_a1_high | >= 9.5 and <= 10.5 | 9.895 | 9.892 | 9.881 | 9.902 | uA | schematic |
| bias_a2_high | >= 9.5 and <= 10.5 | 9.895 | 9.892 | 9.881 | 9.902 | uA | schematic |
| bias_a3 | >= 9.5 and <= 10.5 | 9.883 | 9.878 | 9.87 | 9.889 | uA | schematic |
| bias_a3_high | >= 9.5 and <= 10.5 | 9.895 | 9.892 | 9.881 | 9.902 | uA | schematic |
| bias_pin | <= 2 | 1.138 | 1.16 | 1.265 | 1.087 | V | schematic |
| a2_follower_settle | <= 400 | 158.6 | 236.3 | 175.8 | 128.9 | ns | extracted A2 |
| a2_decision_time | <= 400 | 150.5 | 170.7 | 113 | 129.6 | ns | extracted A2 |
| a2_wrong_decisions | <= 0 | 0 | 0 | 0 | 0 | count | extracted A2 |
| a2_hold_residue | >= -0.4 and <= 0.4 | 0.1714 | 0.278 | 0.1333 | -0.3237 | mV | extracted A2 |
| model_grid_error | <= 1 | 0.5 | 0.5 | 0.5 | 0.5 | LSB | model, extracted blocks |
| a1_supply_current | <= 180 | 168.7 | 167.4 | 166.8 | 172 | uA | extracted A1 |
| a1_slew | >= 20 | 31.51 | 24.21 | 28.71 | 37.32 | V/us | extracted A1 |
| a1_clip_positive | >= 1.05 | 1.795 | 1.487 | 1.5 | 2.099 | V | extracted A1 |
| a1_clip_negative | <= -1.05 | -1.5 | -1.5 | -1.5 | -1.5 | V | extracted A1 |
| a1_linear_positive | >= -0.13 and <= 0.13 | -0.022 | -0.027 | -0.042 | -0.043 | mV | extracted A1 |
| a1_linear_negative | >= -0.13 and <= 0.13 | -0.0025 | -0.0038 | -0.0037 | 0.0094 | mV | extracted A1 |
| a1_reset_charge | >= -0.5 and <= 0.5 | -0.3102 | -0.2701 | -0.2912 | -0.18 | fC | extracted A1 |
| sh_offset_pos_mean | >= -0.1 and <= 0.1 (mean of 16) | 0.06111 |  |  |  | LSB | extracted S/H |
| sh_offset_pos_sigma | <= 0.05 (sigma of 16) | 0.00216 |  |  |  | LSB | extracted S/H |
| sh_offset_neg_mean | >= -0.1 and <= 0.1 (mean of 16) | -0.0421 |  |  |  | LSB | extracted S/H |
| sh_offset_neg_sigma | <= 0.05 (sigma of 16) | 0.004374 |  |  |  | LSB | extracted S/H |
| aout_error | <= 0.5 | 0.2113 | 0.3663 | 0.1687 | 0.2561 | LSB | extracted op-amps and arrays |
| aout_model_agreement | <= 0.25 | 0.04992 | 0.2171 | 0.03776 | 0.07949 | LSB | model against the extracted circuit |
| powerup_input_current | <= 10 |  | 7.215 |  | 41.9 | uA | extracted op-amps and arrays |
| powerup_vddd_current | <= 50 |  | 4.788 |  | 7.941 | uA | extracted op-amps and arrays |
| powerup_sign | <= 0 |  | 0 |  | 0 | count | extracted op-amps and arrays |
| ls_open_close | >= 5 | 7.109 | 9.356 | 7.277 | 6.082 | ns | schematic |
| ls_early_late | >= 3 | 5.031 | 5.612 | 6.118 | 4.313 | ns | schematic |
| ls_hold_top | >= 3 | 5.301 | 6.001 | 6.411 | 4.513 | ns | schematic |
| ls_up_delay | <= 20 | 14.86 | 18.84 | 16.63 | 12.51 | ns | schematic |
| ls_up_vddd_absent | <= 0.3 | 9.399e-07 | 9.771e-07 | 7.119e-07 | 9.609e-07 | V | schematic |
| ls_up_idle | <= 100 | 0.7163 | 0.5937 | 0.6134 | 0.6252 | nA | schematic |
| ls_co_ab | >= 5 | 7.115 | 8.007 | 6.477 | 6.619 | ns | schematic |
| ls_co_ba | >= 5 | 7.021 | 7.481 | 6.674 | 6.76 | ns | schematic |
| ls_co_open_close | >= 5 | 6.463 | 7.381 | 5.689 | 5.876 | ns | schematic |
| ls_co_early_late | >= 3 | 5.252 | 6.657 | 6.258 | 4.144 | ns | schematic |
| ls_co_delay | <= 20 | 15.3 | 19.36 | 17.97 | 13.28 | ns | schematic |
| ls_co_vddd_absent_a | <= 0.3 | 4e-06 | 3e-06 | 3e-06 | 5e-06 | V | schematic |
| ls_co_vddd_absent_b | <= 0.3 | 3.9e-05 | 2.7e-05 | 2.8e-05 | 5e-05 | V | schematic |
| ls_co_idle | <= 100 | 0.8944 | 0.9866 | 0.7662 | 0.7953 | nA | schematic |
| ls_down_delay | <= 20 | 5.296 | 7.465 | 5.331 | 3.547 | ns | schematic |
| ls_down_thin_gate | <= 1.1 | 1.018 | 1.022 | 1.029 | 1.01 | VDDD | schematic |
| ls_down_idle | <= 3 | 0.2218 | 0.2625 | 0.04175 | 0.296 | uA | schematic |
| sh_inverter_gain | >= -0.15 and <= 0.15 | -0.01301 | 0.04136 | 0.0155 | -0.05059 | LSB | extracted S/H |
| sh_store_settle | <= 0.1 | 0.01408 | 0.02893 | 0.01946 | 0.008832 | LSB | extracted S/H |
| sh_hold_settle | <= 0.1 | 0.000384 | 0.00768 | 0.01178 | 0 | LSB | extracted S/H |
| sh_droop | <= 0.1 | 0.000384 | 0.02701 | 0.01178 | 0 | LSB | extracted S/H |
| sh_phase_margin | >= 60 | 74.41 | 74.42 | 80.58 | 70.71 | deg | extracted S/H |
| sh_dc_gain | >= 66 | 78.18 | 74.96 | 79.5 | 79.58 | dB | extracted S/H |
| sh_supply_current | <= 60 | 57.98 | 57.09 | 57.26 | 59.04 | uA | extracted S/H |
| a1_ota_gain | >= 84 | 112.8 | 109.9 | 110.1 | 112.3 | dB | extracted A1 |
| a1_ota_gbw | >= 60 |  | 46.66 | 62.05 |  | MHz | extracted A1 |
| a2_cmp_phase_margin | >= 60 | 66.84 | 65.62 | 67.68 | 67.24 | deg | extracted A2 |
| a3_sh_inverter_gain | >= -0.15 and <= 0.15 | -0.000401 | 0.09481 | 0.03109 | -0.03629 | LSB | extracted S/H |
| xy_coupling | <= 270 | 0 | 0 | 0 | 0 | aF | extracted |
| zf_summing_coupling | <= 380 | 269.2 | 269.2 | 269.2 | 269.2 | aF | extracted |

<!-- figures: end -->
