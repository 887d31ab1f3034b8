# zanrailsar: benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners its rows
name (`signoff sim signoff/zanrailsar.toml BENCH --corner C` runs one), or a command that runs its
own decks or tools (model, agree, logic and flow). Each deck sets `num_threads=1`. Benches that
hold the preamp or the latch simulate them extracted from `make layout`; every other block is its
schematic. The times are one thread each, read from the run folders of the
`signoff run signoff/zanrailsar.toml` that `.ci/run` made on a fresh clone on 2026-12-25 (from
each run's deck or command to the last line of its log), with the 8-core machine fully loaded.

| bench | purpose | rows | corners | runs | core-minutes |
|---|---|---|---|---|---|
| wake | the converter from the power-down state, a real EN edge, input 4.5 LSB above mid-scale (10.5 mV); logic as RTL through d_cosim; `benches/wake.py` gives the first code within 1 LSB of the median of the last three, only if that median is within 24 LSB of ideal; it also writes the waveforms of the datasheet's plot | wake_up, wake_up_stretch | tt, ss, ff | 3 | 9.82 |
| dc8 | the converter on the eight DC inputs of `tests/cases/dc8/inputs.spice` at 1 MS/s, logic as RTL through d_cosim; `benches/dc8.py` gives the error from the best line and from the ideal line | function_tt, function | tt, ss, ff | 3 | 18.90 |
| power | the converter on a 490 kHz sine, logic as kit cells (extracted), power of VDDA, VDDD and the reference over four conversions | active_power | tt | 1 | 20.84 |
| powerdown | the converter, logic as kit cells, EN falls in mid-conversion; VDDA current over the last 500 ns of 3 us; the top plates' excursion | powerdown_current | ff | 1 | 6.44 |
| model | block runs of the netlist under test at the corner and sample (`benches/model_params.py` with the decks in `benches/model/`: group and parasitic capacitance by AC, switch on-resistance and pedestal, off-current, group settling, trip point at four common modes and .noise), then the model on a 4096-conversion record and a 2^16-conversion ramp | sndr, sndr_stretch (10 samples a corner), dnl | tt, ss, ff | 31 | 34.87 |
| agree | the model's block runs at tt, then the dc8 deck with the same netlist, and the model on the same eight inputs | model_agreement | tt | 1 | 7.72 |
| comparator | bias, eqgen and comparator, +-1.2 mV at input common modes 0 V and 0.6 V with the converter's equalisation; decision time and the SR hold's inputs | decision_time, latch_set_reset_exclusive | tt, ss, ff | 3 | 1.15 |
| offset | the same from the bias's operating point at common mode 0 V and 0.6 V, bisection of the trip point over one 61 ns decision cycle a trial | offset_sigma (30 samples) | tt | 30 | 9.78 |
| comparator_memory | trip point of a decision right after a +-600 mV one against after +-2 mV, the converter's timing, floating top plates | comparator_memory | tt, ss, ff | 3 | 6.24 |
| preamp_ac | preamp gain and time constant over input common mode 0-0.65 V, gain at the LCLK edge, supply current | preamp_gain, preamp_tau, preamp_gain_lclk, preamp_current | tt, ss, ff | 3 | 0.71 |
| bias_start | bias with its preamp load from EN low, a real EN edge; settling to 2% | bias_startup | tt, ss, ff | 3 | 0.07 |
| bias_loop | beta multiplier's loop opened at M2's gate (bench-only 1 GH and 1 F), loaded by the preamp | bias_stability | tt, ss, ff | 3 | 0.02 |
| tgate_ron | sampling switch on-resistance over 0-1.2 V, tau spread; first track after a hold to 1/8 LSB | switch_tau_spread, switch_track_settle | ss | 1 | 0.66 |
| tgate_leak | sampling switch off-current into a held plate, input and plate at 0, 0.6, 1.2 V; the pair's power-down current | switch_leakage, switch_powerdown_current | ff | 1 | 0.06 |
| tgate_stress | largest voltage across any two terminals but the bulk of each switch device, 490 kHz tone and 1.2 V DC | switch_stress_v | tt, ss, ff | 3 | 3.17 |
| hold_step | one side's switch, drivers and array at the hold edge, DC inputs over 0-1.2 V; HD3 of the held transfer; B4's move | sampling_hd3_dbc | tt, ss, ff | 3 | 3.01 |
| dac_settle | one side's DAC and drivers, kit flip-flops on CLK driving SAMPLE and D; each group's step to 1/8 LSB from the CLK edge; VREF and B4 extremes | dac_settling | ss | 1 | 0.56 |
| logic | command `sh tb/run.sh`: the testbench at WAKE_CYCLES 6, 8 and 13 and the reset test, in Icarus | logic_bench, logic_reset | tt | 1 | 0.07 |
| flow | command `sh flow/run.sh`: the stock ORFS flow of sar_ctrl on sky130hd, then both corners timed on the final database | flow_violations, flow_setup_slack, flow_hold_slack | tt | 1 | 1.92 |

The planted faults add about one core-minute: dac_group_count (the DAC generator with 127 units
in B7) reruns the model once at tt for the dnl row (56 s), logic_wake_count reruns the logic bench
and bias_startup_gate the bias_start bench (seconds each).

The sum is 126 core-minutes for the converter configuration, and about 128 with the faults;
signoff/comparator.toml adds about one more (DRC, LVS and extraction in seconds, the comparator
bench at 0.35 minutes a corner), and its layout fault reruns LVS only. All of `.ci/run` on a
fresh clone took 24.7 minutes on the 8-core machine (2026-12-25). The power bench sets that time:
signoff dispatches the benches in the order of the specification's rows, so power starts about
2 minutes in, behind the wake runs and the offset samples, and then runs for 21 minutes. On 2
cores the sum alone would take about 65 minutes, inside CI's 120.

Measurements that the project writes have unit tests in `tests/` (`make unit`): the posts of dc8
and wake, the model and its block runs' readers (`model/sar_model.py`, `benches/model_params.py`,
`benches/agree.py`), the flow's report reader (`flow/flow_report.py`) and the placement program
(`layout/place.py`).
