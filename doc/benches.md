# zanrailsar: benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners its rows
name (`signoff sim signoff/zanrailsar.toml BENCH --corner C` runs one). Each deck sets
`num_threads=1`. Run times are wall-clock at tt on one thread each, read from the run logs'
times of 2026-12-25, with seven such runs side by side on the 8-core machine (the converter
benches; the block benches ran alone).

| bench | purpose | row | corners | run time at tt |
|---|---|---|---|---|
| wake | the converter from the power-down state (EN low 1 us, then a real EN edge), input -0.3 FS; `benches/wake.py` gives the first code within 1 LSB of the median of the last three, only if that median is within 24 LSB of ideal | wake_up, wake_up_stretch | tt, ss, ff | 12.5 min |
| dc8 | the converter on the eight DC inputs of `tests/cases/dc8/inputs.spice` at 1 MS/s; `benches/dc8.py` gives the error from the best line and from the ideal line | function_tt, function | tt, ss, ff | 17.4 min (ss 19.7 min) |
| power | the converter on a 490 kHz sine, power of VDDA, VDDD and the reference over four conversions, logic as cell transistors | active_power | tt | 11.7 min |
| powerdown | the converter converting, EN falls in mid-conversion; VDDA current over the last 500 ns of 3 us; the top plates' excursion beyond the rails | powerdown_current | ff | 2.9 min at ff (before the charge tolerance of the converter benches was set; longer now) |
| comparator | bias + comparator level, +-1.2 mV at input common modes 0 V and 0.6 V, inputs as top plates; the worse decision time | decision_time | ss | 14 s |
| offset | bias + comparator level at common mode 0 V, bisection of the trip point with alterparam and reset | offset_sigma (30 samples) | tt | 29 s a sample |
| bias_start | bias with its preamp load, from EN low, a real EN edge; settling to 2% | bias_startup | tt, ss, ff | 3 s |
| bias_loop | beta multiplier's loop opened at M2's gate (bench-only 1 GH and 1 F), loaded by the preamp | bias_stability | tt, ss, ff | 1 s |
| tgate_ron | sampling switch on-resistance over 0-1.2 V; tau spread = (max - min) x Cs | switch_tau_spread (project) | ss | 1 s |
| tgate_leak | sampling switch off-current into a held plate, input and plate at 0, 0.6, 1.2 V, from a transient | switch_leakage (project) | ff | 2 s |
| dac_settle | one side's DAC and drivers, single group steps, settling to 1/8 LSB at the top plate | dac_settling (project) | ss | 5 s |
| preamp_ac | preamp gain and bandwidth over input common mode 0-0.65 V, loaded by the latch; its supply | preamp_gain, preamp_tau, preamp_current (project) | tt, ss, ff | 5 s |

Measurements that the project writes (`benches/dc8.py`, `benches/wake.py`) have unit tests in
`tests/` (`make unit`).
