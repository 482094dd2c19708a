# Records

These runs are too long for CI. Each is a make target, and its results are recorded here
with the run that made them. The arrays are extracted (capacitance only) in every
transistor run, and the other blocks are schematics.

## Conversions under mismatch

`make mismatch-record` converts vectors 2 (x = 15, y = 1, code 126.25) and 5 (x = 7,
y = 3, code -124.75) at typical under 8 fixed seeds each (signoff sim of
records/records.toml, samples 1 to 8), with the kit's mismatch on every transistor and
MIM unit. Run on commit 82b5191, whose circuits and convert deck match those of a1aa5f8
except for the line that writes O1 to a file.

| vector | ideal | codes of the 8 samples | worst error | VDDA current |
| --- | --- | --- | --- | --- |
| 2 | 126.25 | 126 in every sample | 0.25 LSB | 219.5 to 227.1 uA |
| 5 | -124.75 | -125 in every sample | 0.25 LSB | 231.7 to 239.3 uA |

The supply current moves by about 3 uA (sigma 2.5 uA) between samples, so the mismatch
acts. No sample moved a code, which leaves each error at the rounding. The model's 1,000
capacitor draws at typical (`make model-records`, doc/model.md) agree: vector 2 read 126
in every draw and vector 5 read -125 in 999 of them (-124 once), because the 3-sigma
spread of their code edges, 0.21 and 0.17 LSB, stays inside the 0.25 LSB by which each
vector clears its edge. Eight transistor samples cannot show a one-in-a-thousand miss,
and the model's draws vary the capacitors only.

## First transitions around zero

`make transitions-record` finds the +0 to +1 and the -1 to -0 transitions at x = y = 1
by whole conversions, each from 0 V supplies to DONE, at typical with no mismatch
(benches/transitions.py, the zero bench's search around each ideal transition at a
1/64 LSB step). It took 8 conversions. Run on commit 82b5191 with the bench of a1aa5f8
and the zero search of 82b5191 (a first bracket of +-0.125 LSB, four halvings to the same
step).

| transition | ideal | found | error |
| --- | --- | --- | --- |
| +0 to +1 | +0.5 LSB | +0.4922 LSB | -0.008 LSB |
| -1 to -0 | -0.5 LSB | -0.4766 LSB | +0.023 LSB |

The sign decision lay within 3/128 LSB of zero in every zero sample of CI on the schematic
op-amps (16 samples with mismatch); on the extracted op-amps it lies at -0.008 to +0.039
LSB (CI run of commit b1e5896), and this record has not been repeated on them. The three thresholds around zero therefore lie within 0.025 LSB of
their ideal places, so the LSB trials, which use the same comparator, hold and reset as
the sign decision, show no offset of their own. The model at the typical parameters
(`make model-records`) puts the same transitions at +0.4650 and -0.5127 LSB, about
0.03 LSB (two search steps) below the transistors' on both sides.

Both model figures come from `make model-records` on commit 7aa752c, with the parameters
from block runs at typical and the capacitors of the extracted arrays.

## Zero at the slow corners

`make zero-slow-record` runs the zero bench, 16 fixed-seed mismatch samples (the kit's
mismatch on every transistor and MIM unit), at slow (ss, 3.0 V, 125 C) and slow_cold (ss,
3.0 V, -40 C), against the specification's zero limits (records/records.limits.toml,
zero_slow_mean and zero_slow_sigma). CI runs the same samples at typical only. Run on
commit 0083864 with RECORD_JOBS=6 (14.9 minutes on 8 cores, 85 core-minutes).

| corner | mean of 16 | sigma of 16 | samples from | search |
| --- | --- | --- | --- | --- |
| slow | -0.0391 LSB | 0.0099 LSB | -0.0547 to -0.0234 LSB | 3 runs a sample; 3 samples widened once (7 runs) |
| slow_cold | -0.0029 LSB | 0.0094 LSB | -0.0234 to +0.0078 LSB | 3 runs a sample |

Both rows are met (mean within +-0.5 LSB, sigma at most 0.3 LSB). The search steps by
1/64 LSB, so, as at typical, sigma measures the step more than the mismatch
(signoff/pending, zero_resolution). At slow the sign threshold sits about 2.5 steps below
zero in every sample, a systematic offset of about 0.04 LSB that mismatch hardly moves.
At slow_cold every step's operating point at t = 0, with every source at 0 V, came from
ngspice's transient fallback (the floating top plate xtop3, as in convert and settle);
the zero bench accepts it only for a run that starts from 0 V supplies and prints how
many steps needed it (transient_op_runs). Its first attempt, on the files of commit e253d7b, refused
the fallback and gave no figure at slow_cold; its slow figures were the same.
