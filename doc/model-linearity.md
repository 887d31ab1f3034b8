# Model linearity

We take INL and DNL of the behavioural model (`model/sar_model.py`, every term on) from a code
histogram of a slow ramp: 2^18 conversions, each of a DC input, evenly spread from -1.01 VREF to
+1.01 VREF differential. DNL is each code's count over the mean count of codes 1 to 1022, less
one. INL is the running sum of DNL, with its end points joined by a straight line (end-point
fit). Codes 0 and 1023 collect the over-range and are left out. With 2^18 conversions a code
holds about 253 of them, so DNL is resolved to about 0.004 LSB.

The parameter files other than the ideal one are the model bench's own, from the CI run of
2026-12-25 (`params.json` in its run folders, copied to build/model/): tt without mismatch,
and ff sample 8, the sample with the least SNDR of the thirty.

## model/params_ideal.json

Parameters of corner ideal, sample 0, seed 1. Command `make linearity PARAMS=model/params_ideal.json`, run on 2026-12-25.

| figure | LSB | at code |
|---|---|---|
| DNL, largest | +0.001 | 1 |
| DNL, smallest | -0.003 | 2 |
| INL, largest | +0.003 | 989 |
| INL, smallest | -0.004 | 33 |
| missing codes (1-1022) | 0 |  |

## build/model/params_tt.json

Parameters of corner tt, sample 0, seed 0. Command `make linearity PARAMS=build/model/params_tt.json`, run on 2026-12-25.

| figure | LSB | at code |
|---|---|---|
| DNL, largest | +0.050 | 764 |
| DNL, smallest | -0.047 | 74 |
| INL, largest | +0.210 | 432 |
| INL, smallest | -0.219 | 623 |
| missing codes (1-1022) | 0 |  |

## build/model/params_ff_sample_8.json

Parameters of corner ff, sample 8, seed 2008. Command `make linearity PARAMS=build/model/params_ff_sample_8.json`, run on 2026-12-25.

| figure | LSB | at code |
|---|---|---|
| DNL, largest | +0.067 | 923 |
| DNL, smallest | -0.059 | 204 |
| INL, largest | +0.489 | 413 |
| INL, smallest | -0.478 | 620 |
| missing codes (1-1022) | 0 |  |
