# Model SNDR sweep

We sweep the behavioural model (`model/sar_model.py`, every term on) in frequency at -0.5 dBFS
and in amplitude at bin 2007, each point a coherent record of 4096 conversions at 1 MS/s
without a window. SNDR counts every bin but DC. The specification's SNDR row (at least
56 dB at -0.5 dBFS near 490 kHz) applies to the -0.5 dBFS point at bin 2007.

The parameter files other than the ideal one are the model bench's own, from the CI run of
2026-12-25 (`params.json` in its run folders, copied to build/model/): tt without mismatch,
and ff sample 8, the sample with the least SNDR of the thirty.

## model/params_ideal.json

Parameters of corner ideal, sample 0, seed 1. Command `make sweep PARAMS=model/params_ideal.json`, run on 2026-12-25.

| bin | kHz | SNDR dB | SFDR dB | ENOB |
|---|---|---|---|---|
| 3 | 0.7 | 61.49 | 80.61 | 9.92 |
| 101 | 24.7 | 61.49 | 80.61 | 9.92 |
| 501 | 122.3 | 61.49 | 80.61 | 9.92 |
| 1001 | 244.4 | 61.49 | 80.61 | 9.92 |
| 1501 | 366.5 | 61.49 | 80.61 | 9.92 |
| 2007 | 490.0 | 61.49 | 80.61 | 9.92 |
| 2047 | 499.8 | 61.49 | 80.61 | 9.92 |

| dBFS | SNDR dB | SFDR dB | ENOB | SNDR row |
|---|---|---|---|---|
| -60 | 6.31 | 9.54 | 0.76 |  |
| -40 | 21.31 | 30.91 | 3.25 |  |
| -20 | 41.80 | 56.32 | 6.65 |  |
| -10 | 51.97 | 70.11 | 8.34 |  |
| -6 | 56.06 | 75.11 | 9.02 |  |
| -3 | 59.03 | 76.03 | 9.51 |  |
| -1 | 60.97 | 80.90 | 9.84 |  |
| -0.5 | 61.49 | 80.61 | 9.92 | met |

## build/model/params_tt.json

Parameters of corner tt, sample 0, seed 0. Command `make sweep PARAMS=build/model/params_tt.json`, run on 2026-12-25.

| bin | kHz | SNDR dB | SFDR dB | ENOB |
|---|---|---|---|---|
| 3 | 0.7 | 60.85 | 72.96 | 9.82 |
| 101 | 24.7 | 60.85 | 73.04 | 9.82 |
| 501 | 122.3 | 60.87 | 72.87 | 9.82 |
| 1001 | 244.4 | 60.86 | 72.69 | 9.82 |
| 1501 | 366.5 | 60.90 | 73.17 | 9.82 |
| 2007 | 490.0 | 60.83 | 72.23 | 9.81 |
| 2047 | 499.8 | 60.86 | 72.84 | 9.82 |

| dBFS | SNDR dB | SFDR dB | ENOB | SNDR row |
|---|---|---|---|---|
| -60 | 6.11 | 9.85 | 0.72 |  |
| -40 | 20.91 | 31.95 | 3.18 |  |
| -20 | 41.97 | 58.39 | 6.68 |  |
| -10 | 51.55 | 67.77 | 8.27 |  |
| -6 | 55.51 | 67.89 | 8.93 |  |
| -3 | 58.42 | 72.20 | 9.41 |  |
| -1 | 60.30 | 73.62 | 9.72 |  |
| -0.5 | 60.83 | 72.23 | 9.81 | met |

## build/model/params_ff_sample_8.json

Parameters of corner ff, sample 8, seed 2008. Command `make sweep PARAMS=build/model/params_ff_sample_8.json`, run on 2026-12-25.

| bin | kHz | SNDR dB | SFDR dB | ENOB |
|---|---|---|---|---|
| 3 | 0.7 | 59.39 | 66.09 | 9.57 |
| 101 | 24.7 | 59.41 | 66.22 | 9.58 |
| 501 | 122.3 | 59.35 | 65.74 | 9.57 |
| 1001 | 244.4 | 59.34 | 65.91 | 9.57 |
| 1501 | 366.5 | 59.43 | 66.07 | 9.58 |
| 2007 | 490.0 | 59.43 | 66.21 | 9.58 |
| 2047 | 499.8 | 59.41 | 65.99 | 9.58 |

| dBFS | SNDR dB | SFDR dB | ENOB | SNDR row |
|---|---|---|---|---|
| -60 | 5.24 | 12.24 | 0.58 |  |
| -40 | 21.27 | 35.13 | 3.24 |  |
| -20 | 41.56 | 61.55 | 6.61 |  |
| -10 | 50.87 | 59.34 | 8.16 |  |
| -6 | 54.33 | 61.15 | 8.73 |  |
| -3 | 57.04 | 64.00 | 9.18 |  |
| -1 | 58.94 | 65.48 | 9.50 |  |
| -0.5 | 59.43 | 66.21 | 9.58 | met |
