# Crossings

The corners of CI are typical, slow (ss, 3.0 V, 125 C), slow_cold (ss, 3.0 V, -40 C) and
fast (ff, 3.6 V, -40 C). We also ran the shortest bench of every block at the crossings
that the specification's ranges allow, outside CI, with `make crossings` (the
configuration crossings/crossings.toml and its own limits file, whose rows repeat the
block rows of signoff/albite.toml, with the level shifters' rows taken from the same
file, signoff/rows/shifters.toml, by both).

| corner | process | VDDA | VDDD | temperature | resistors and capacitors |
| --- | --- | --- | --- | --- | --- |
| ss_cold | ss | 3.0 V | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 125 C | bcs |
| ff_passives_wcs | ff | 3.3 V | 1.2 V | 125 C | wcs |
| ss_passives_bcs | ss | 3.3 V | 1.2 V | -40 C | bcs |
| vdda_low_vddd_high | tt | 3.0 V | 1.32 V | 27 C | typical |
| vdda_high_vddd_low | tt | 3.6 V | 1.08 V | 27 C | typical |

The benches are a1_loop (on the extracted arrays), a1_ota, a2_loop, a2_decide, ls_up,
ls_co, ls_down, bias and sh, all on the schematic of their own block. The sample-and-hold's
rows come from signoff/rows/sh.toml, as in CI.

## Results

The first `signoff run crossings/crossings.toml` met 27 of 28 rows and missed one:
ls_open_close read 4.11 ns at ss_passives_bcs against 5 ns. The shifters' closing delay
then ran through rhigh and rppd, and with bcs resistors it shrank more than the slow
transistors' opening did. The shifters were since reworked with the delay on rppd alone
(doc/failures.md), and `signoff sim crossings/crossings.toml ls_up` at all six crossings
now meets every ls_up row. The other benches do not contain a shifter, so their figures
stand from the first run. The ls_co rows come from `signoff sim crossings/crossings.toml
ls_co` at all six crossings on commit 15aa2c2, the cell as it stands; its first cut
missed ls_co_open_close there by 11 ps (doc/failures.md). ls_co's bench also runs ls_up and
ls_up_late, so its open-before-close row spans all three shifters. The figures are from
the schematic, with the arrays extracted in a1_loop.

With the analog output, `signoff sim crossings/crossings.toml` ran a1_loop (which gained
the DA half clock with Ch on O1) and bias (which gained A3's mirror) at the six crossings
on commit 4f1d6f1, and sh on commit e1a8958, the cell as it stands. A first cut of A3 read
60.7 deg in its store at ff_hot_low by a measure that its bench put about 3 deg high, and
58.0 deg when the loop was broken exactly; its nulling resistor was raised (doc/failures.md).
The other benches hold no part of the S/H, so their figures stand from the runs above.

| row | limit | worst | range over the six crossings | status |
| --- | --- | --- | --- | --- |
| a1_phase_margin | at least 60 | 86.85 deg at ss_passives_bcs | 86.85 to 88.308 | met |
| a1_dc_gain | at least 66 | 100.344 dB at ss_cold | 100.34 to 101.88 | met |
| a2_phase_margin | at least 60 | 67.3665 deg at ff_hot_low | 67.367 to 69.569 | met |
| ls_open_close | at least 5 | 5.598 ns at ss_passives_bcs | 5.598 to 9.540 | met |
| ls_early_late | at least 3 | 4.133 ns at ff_hot_low | 4.133 to 6.118 | met |
| ls_hold_top | at least 3 | 4.449 ns at ff_hot_low | 4.449 to 6.411 | met |
| ls_up_delay | at most 20 | 18.004 ns at ff_passives_wcs | 12.824 to 18.004 | met |
| ls_up_vddd_absent | at most 0.3 | 1.45e-06 V at ff_passives_wcs | 5.6e-07 to 1.45e-06 | met |
| ls_up_idle | at most 100 | 6.836 nA at ff_passives_wcs | 0.613 to 6.836 | met |
| ls_co_ab | at least 5 | 5.4155 ns at ss_passives_bcs | 5.4155 to 9.6727 | met |
| ls_co_ba | at least 5 | 5.5033 ns at ss_passives_bcs | 5.5033 to 9.0249 | met |
| ls_co_open_close | at least 5 | 5.1059 ns at ss_passives_bcs | 5.1059 to 8.4039 | met |
| ls_co_early_late | at least 3 | 4.3546 ns at ff_hot_low | 4.3546 to 6.2585 | met |
| ls_co_delay | at most 20 | 19.0647 ns at ff_passives_wcs | 13.251 to 19.065 | met |
| ls_co_vddd_absent_a | at most 0.3 | 5e-06 V at vdda_high_vddd_low | 3e-06 to 5e-06 | met |
| ls_co_vddd_absent_b | at most 0.3 | 4.7e-05 V at vdda_high_vddd_low | 2.8e-05 to 4.7e-05 | met |
| ls_co_idle | at most 100 | 9.859748 nA at ff_passives_wcs | 0.76615 to 9.8597 | met |
| ls_down_delay | at most 20 | 6.7106 ns at ff_hot_low | 4.5664 to 6.7106 | met |
| ls_down_thin_gate | at most 1.1 | 1.028953 VDDD at ss_cold | 1.0092 to 1.029 | met |
| ls_down_idle | at most 3 | 0.544525 uA at ff_passives_wcs | 0.041751 to 0.54453 | met |
| bias_a1 | at least 9.5, at most 10.5 | 9.869522 uA at ss_cold | 9.8695 to 9.8985 | met |
| bias_a2 | at least 9.5, at most 10.5 | 9.869522 uA at ss_cold | 9.8695 to 9.8985 | met |
| bias_a1_high | at least 9.5, at most 10.5 | 9.881161 uA at ss_cold | 9.8812 to 9.9148 | met |
| bias_a2_high | at least 9.5, at most 10.5 | 9.881161 uA at ss_cold | 9.8812 to 9.9148 | met |
| bias_a3 | at least 9.5, at most 10.5 | 9.869522 uA at ss_cold | 9.8695 to 9.8985 | met |
| bias_a3_high | at least 9.5, at most 10.5 | 9.881161 uA at ss_cold | 9.8812 to 9.9148 | met |
| bias_pin | at most 2 | 1.264565 V at ss_cold | 0.98222 to 1.2646 | met |
| a2_follower_settle | at most 400 | 178.61 ns at ff_passives_wcs | 140.55 to 178.61 | met |
| a2_decision_time | at most 400 | 107.625 ns at ff_passives_wcs | 57.327 to 107.62 | met |
| a2_wrong_decisions | at most 0 | 0 count at ss_cold | 0 to 0 | met |
| a2_hold_residue | at least -0.4, at most 0.4 | 0.217091 mV at ff_passives_wcs | 0.02666 to 0.21709 | met |
| a1_supply_current | at most 180 | 170.4556 uA at ff_passives_wcs | 166.63 to 170.46 | met |
| a1_slew | at least 20 | 22.75328 V/us at ff_passives_wcs | 22.753 to 38.23 | met |
| a1_clip_positive | at least 1.05 | 1.48391 V at ff_hot_low | 1.4839 to 2.0936 | met |
| a1_clip_negative | at most -1.05 | -1.499956 V at ff_passives_wcs | -1.5 to -1.5 | met |
| a1_linear_positive | at least -0.13, at most 0.13 | -0.042 mV at ss_passives_bcs | -0.042 to -0.006 | met |
| a1_linear_negative | at least -0.13, at most 0.13 | -0.0074 mV at vdda_low_vddd_high | -0.0074 to 0.0053 | met |
| a1_reset_charge | at least -0.5, at most 0.5 | -0.1357369 fC at ff_hot_low | -0.13574 to 0.071033 | met |
| sh_inverter_gain | at least -0.15, at most 0.15 | -0.1384302 LSB at ss_passives_bcs | -0.13843 to -0.09495 | met |
| sh_store_settle | at most 0.1 | 0.020864 LSB at ff_passives_wcs | 0.009984 to 0.020864 | met |
| sh_hold_settle | at most 0.1 | 0.00704 LSB at ss_cold | 0 to 0.00704 | met |
| sh_droop | at most 0.1 | 0.032768 LSB at ff_passives_wcs | 0 to 0.032768 | met |
| sh_phase_margin | at least 60 | 67.9249 deg at ff_hot_low | 67.925 to 85.641 | met |
| sh_dc_gain | at least 66 | 73.52695 dB at ff_passives_wcs | 73.527 to 80.469 | met |
| sh_supply_current | at most 60 | 58.53105 uA at vdda_high_vddd_low | 57.263 to 58.531 | met |

The power-up orders are covered in CI by the powerup bench at slow and fast, not here.
