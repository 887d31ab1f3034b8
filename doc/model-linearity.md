# Model linearity

We take INL and DNL of the behavioural model (`model/sar_model.py`, every term on) from a code
histogram of a slow ramp: 2^18 conversions, each of a DC input, evenly spread from -1.01 VREF to
+1.01 VREF differential. DNL is each code's count over the mean count of codes 1 to 1022, less
one. INL is the running sum of DNL, with its end points joined by a straight line (end-point
fit). Codes 0 and 1023 collect the over-range and are left out. With 2^18 conversions a code
holds about 253 of them, so DNL is resolved to about 0.004 LSB.

## model/params_ideal.json

Parameters of corner ideal, sample 0, seed 1. Command `make linearity PARAMS=model/params_ideal.json`, run on 2026-12-25.

| figure | LSB | at code |
|---|---|---|
| DNL, largest | +0.002 | 2 |
| DNL, smallest | -0.002 | 1 |
| INL, largest | +0.003 | 1016 |
| INL, smallest | -0.001 | 6 |
| missing codes (1-1022) | 0 |  |
