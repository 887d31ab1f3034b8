# Model SNDR sweep

We sweep the behavioural model (`model/sar_model.py`, every term on) in frequency at -0.5 dBFS
and in amplitude at bin 2007, each point a coherent record of 4096 conversions at 1 MS/s
without a window. SNDR counts every bin but DC. The specification's SNDR row (at least
56 dB at -0.5 dBFS near 490 kHz) applies to the -0.5 dBFS point at bin 2007.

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
