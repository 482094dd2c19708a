# Error budget

The budget in budget/budget.py writes the expanded charge-balance equation of Watanabe
and Temes ("A Switched-Capacitor Multiplier/Divider with Digital and Analog Outputs",
section III, equation (12)) for this design. Vx is formed with only the selected Cx and
Cy bits on SN, and Vy with Cz against CF. Each term is the shift of a code threshold in
LSB that one departure from the ideal causes. Systematic terms (A1's finite gain, the
reset charge of Sres, A2's hold residue, parasitic coupling and settling) are added by
magnitude. Random terms (capacitor mismatch and offsets) are taken at three sigma and
added in RSS. The sum must stay within 0.5 LSB at every vector, the other 0.5 LSB being
the rounding.

The inputs are in budget/parameters.toml. Where a block has been simulated, its design
target stands in the file (A1 at 84 dB and 60 MHz, the Sres charge at 0.5 fC, A2's hold
residue at 0.3 mV); the block runs give more margin (A1 104.8 dB, Sres -0.08 fC, A2
0.12 mV at typical, schematic). The parasitic allowance and the wiring capacitances are
estimates until the arrays are drawn.

## Output of `make budget`

This is the budget script's output (a model, not a simulation) for the committed inputs.

```
          vector     code    gain   mm_xy    mm_z  inject  offset parasit  settle   total
               1    63.25  -0.002   0.124   0.071  -0.071   0.038   0.050   0.000   0.310
               2   126.25  -0.115   0.181   0.116  -0.071   0.038   0.050   0.002   0.496
               3  -125.75  -0.115   0.180   0.116  -0.071   0.038   0.050   0.002   0.494
               4   -11.75   0.001   0.017   0.026   0.014   0.038   0.050   0.000   0.153
               5  -124.75  -0.011   0.120   0.115  -0.010   0.038   0.050   0.000   0.281
               6     0.75   0.000   0.000   0.006   0.012   0.038   0.050   0.000   0.140
               7    -1.25   0.000   0.001   0.008   0.002   0.038   0.050   0.000   0.129
               8   127.00  -0.012   0.216   0.117  -0.071   0.038   0.050   0.000   0.420
 15/1 full scale   127.00  -0.116   0.182   0.117  -0.071   0.038   0.050   0.002   0.498

worst vector: 15/1 full scale, total 0.498 LSB (bound 0.5 LSB); systematic terms add, random ones at 3 sigma add in RSS
noise estimate at x = 15, y = 1, 125 C: 0.096 LSB rms (kT/C and A1 white noise, an estimate)

sizes:
  Cu_xy = 700 fF (smallest that meets the bound: 700 fF)
  Cu_z = 25 fF, CF = 3.2 pF
  Ca = Cb = 1 pF
  Sres net charge <= 0.5 fC
  A1 gain >= 84 dB, GBW >= 60 MHz into the SAMPLE load
```

## What sets the sizes

- Capacitor mismatch at three sigma dominates at x = 15, y = 1 near full scale. The
  kit's 1%/sqrt(area) per MIM gives 0.18 LSB there with 700 fF units and 0.34 LSB with
  200 fF ones, so Cu_xy = 700 fF is the smallest unit that keeps the total within
  0.5 LSB.
- A1's finite gain enters as 127 x 14.5/A at x = 15, y = 1, 0.12 LSB at 84 dB.
- The noise figure is an estimate from kT/C and A1's white noise over the SAMPLE loop's
  bandwidth, because ngspice has no periodic noise analysis. The input-referred density
  in the parameters is A1's .noise figure at slow (a1_noise, schematic).
