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
the code. A SystemVerilog sequencer on sg13g2_stdcell runs the conversion, and level
shifters carry its 47 switch drives from the 1.2 V logic to the 3.3 V switches.

## Ports

| port | direction | domain | function |
| --- | --- | --- | --- |
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and common ground |
| VDDD | supply | 1.08 to 1.32 V | logic and level-shifter inputs |
| VIN | in | 0 V to VDDA | sensed rail, converted about VCM |
| VCM | in | 1.5 V | common mode and A1/A2 reference |
| VREF | in | 1.0 V | conversion reference |
| IBIAS | in | 10 uA | bias current sunk by the IP, at most 2.0 V on the pin |
| CLK | in | VDDD | 1 MHz clock, both edges used |
| RST_N | in | VDDD | asynchronous reset, active low |
| START | in | VDDD | starts a conversion at the next rising edge in IDLE; held high converts back to back |
| X_SIGN, X[3:0] | in | VDDD | numerator, sign and magnitude, captured at START |
| Y[3:0] | in | VDDD | denominator 1 to 15, captured at START |
| Z_SIGN, Z[6:0] | out | VDDD | result, sign and magnitude, held until the next DONE |
| DONE | out | VDDD | high for one clock when Z is new |
| ERR | out | VDDD | high with DONE when Y = 0, which is not converted (Z = 0) |

VDDA must be up before or with VIN, VCM and VREF. VDDD may come first or last, because
every shifter holds its switch open while VDDD is absent.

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
| 10 | DONE | Z and DONE valid; A1 back in reset, A2 a follower again |

START while busy is ignored. RST_N low returns the converter to IDLE within one clock,
with A1 in reset and every bottom plate at its idle level. X = 0 gives Z = 0. Beyond full
scale A1 clips and every trial keeps its sign, so Z = +-127.

## Curves

A conversion of vector 2 (x = 15, y = 1, VIN - VCM = 65.76 mV, code 126) at typical, with
the extracted arrays (`signoff sim signoff/albite.toml convert --corner typical --at
vector=2`): O1 holds Vx at about 2.49 V at the end of SAMPLE, returns to VCM in ZERO and
POLARITY, and climbs towards Vx with each kept trial.

![O1 over one conversion](o1_conversion.png)

A1's loop gain in each of its ten configurations, with the extracted arrays as its load, at
slow (`signoff sim signoff/albite.toml a1_loop --corner slow`). The worst phase margin is
84.5 deg.

![A1 loop gain](a1_loop.png)

A1's settling after the three hardest steps of a conversion at x = -15, y = 1 (the
SAMPLE transfer at the smallest feedback factor, the POLARITY reset into the negative zero
state and the MSB trial), at slow and slow_cold on the extracted arrays (`signoff sim
signoff/albite.toml settle --corner slow,slow_cold`). The band is 0.5 LSB.

![settling](settle.png)

The model's transfer curve and DNL at x = y = 1, with the extracted capacitor ratios at
typical (`make model-records`).

![transfer and DNL](transfer.png)

The two arrays as drawn (doc/layout_xy_array.md and doc/layout_zf_array.md).

![xy_array](xy_array.png)
![zf_array](zf_array.png)

`make plots` reruns the benches behind the first three pictures and draws them again.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the
converter's noise is an estimate. The error budget (doc/budget.md) takes the kT/C of the
SN reset and of the Cx sampling, and A1's white noise over the SAMPLE loop's bandwidth,
and gives 0.096 LSB rms at x = 15, y = 1 and 125 C (`make budget`). A1's input-referred density is
16.4 nV/rtHz at 1 MHz from .noise at slow (ss, 125 C, schematic, `signoff sim
signoff/albite.toml a1_noise --corner slow`).
