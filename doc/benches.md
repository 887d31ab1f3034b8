# zanrailsar: benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners its rows
name (`signoff sim signoff/zanrailsar.toml BENCH --corner C` runs one). Each deck sets
`num_threads=1`. Benches that hold the preamp or the latch simulate them extracted from
`make layout`; every other block is its schematic. The times are one thread each, read from the
run folders of the `signoff run signoff/zanrailsar.toml` that `.ci/run` made on a fresh clone on
2026-12-25 (from each run's deck to the last line of its log), with the 8-core machine fully
loaded.

| bench | purpose | rows | corners | runs | core-minutes |
|---|---|---|---|---|---|
| wake | the converter from the power-down state, a real EN edge, input 4.5 LSB above mid-scale (10.5 mV); logic as RTL through d_cosim; `benches/wake.py` gives the first code within 1 LSB of the median of the last three, only if that median is within 24 LSB of ideal | wake_up, wake_up_stretch | tt, ss, ff | 3 | 13.87 |
| dc8 | the converter on the eight DC inputs of `tests/cases/dc8/inputs.spice` at 1 MS/s, logic as RTL through d_cosim; `benches/dc8.py` gives the error from the best line and from the ideal line | function_tt, function | tt, ss, ff | 3 | 19.70 |
| power | the converter on a 490 kHz sine, logic as kit cells (extracted), power of VDDA, VDDD and the reference over four conversions | active_power | tt | 1 | 19.09 |
| powerdown | the converter, logic as kit cells, EN falls in mid-conversion; VDDA current over the last 500 ns of 3 us; the top plates' excursion | powerdown_current | ff | 1 | 6.62 |
| comparator | bias, eqgen and comparator, +-1.2 mV at input common modes 0 V and 0.6 V with the converter's equalisation; decision time and the SR hold's inputs | decision_time, latch_set_reset_exclusive | tt, ss, ff | 3 | 1.07 |
| offset | the same at common mode 0 V and 0.6 V, bisection of the trip point with alterparam and reset | offset_sigma (30 samples) | tt | 30 | 53.26 |
| comparator_memory | trip point of a decision right after a +-600 mV one against after +-2 mV, the converter's timing, floating top plates | comparator_memory | tt, ss, ff | 3 | 5.94 |
| preamp_ac | preamp gain and time constant over input common mode 0-0.65 V, gain at the LCLK edge, supply current | preamp_gain, preamp_tau, preamp_gain_lclk, preamp_current | tt, ss, ff | 3 | 0.70 |
| bias_start | bias with its preamp load from EN low, a real EN edge; settling to 2% | bias_startup | tt, ss, ff | 3 | 0.07 |
| bias_loop | beta multiplier's loop opened at M2's gate (bench-only 1 GH and 1 F), loaded by the preamp | bias_stability | tt, ss, ff | 3 | 0.02 |
| tgate_ron | sampling switch on-resistance over 0-1.2 V, tau spread; first track after a hold to 1/8 LSB | switch_tau_spread, switch_track_settle | ss | 1 | 0.69 |
| tgate_leak | sampling switch off-current into a held plate, input and plate at 0, 0.6, 1.2 V; the pair's power-down current | switch_leakage, switch_powerdown_current | ff | 1 | 0.06 |
| tgate_stress | largest voltage across any two terminals but the bulk of each switch device, 490 kHz tone and 1.2 V DC | switch_stress_v | tt, ss, ff | 3 | 3.27 |
| hold_step | one side's switch, drivers and array at the hold edge, DC inputs over 0-1.2 V; HD3 of the held transfer; B4's move | sampling_hd3_dbc | tt, ss, ff | 3 | 3.27 |
| dac_settle | one side's DAC and drivers, kit flip-flops on CLK driving SAMPLE and D; each group's step to 1/8 LSB from the CLK edge; VREF and B4 extremes | dac_settling | ss | 1 | 0.64 |
| bias_startup_gate (fault) | the bias_start bench on a copy with the start-up device's gate on the inverted enable | bias_startup must fail | tt, ss, ff | 3 | 0.06 |

The sum is 128 core-minutes for the converter configuration. signoff/comparator.toml adds about
one more (DRC, LVS and extraction in seconds, the comparator bench at 0.35 minutes a corner), and
its layout fault reruns LVS only. All of `.ci/run` on a fresh clone took 27.6 minutes on the
8-core machine (2026-12-25). The power bench sets that time: it starts about 8 minutes in, behind
the offset samples, and then runs alone for 19 minutes. On 2 cores the sum alone would take
about 65 minutes, inside CI's 120.

Measurements that the project writes (`benches/dc8.py`, `benches/wake.py`) and the placement
program (`layout/place.py`) have unit tests in `tests/` (`make unit`).
