# zanrailsar: benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners its rows
name (`signoff sim signoff/zanrailsar.toml BENCH --corner C` runs one), or a command that runs its
own decks or tools (model, agree, logic and flow). Each deck sets `num_threads=1`. Benches that
hold the preamp or the latch simulate them extracted from `make layout`; every other block is its
schematic.

| bench | purpose | rows | corners | runs |
|---|---|---|---|---|
| wake | the converter from the power-down state, a real EN edge, input 4.5 LSB above mid-scale (10.5 mV); logic as RTL through d_cosim; `benches/wake.py` gives the first code within 1 LSB of the median of the last three, only if that median is within 24 LSB of ideal; it also writes the waveforms of the datasheet's plot | wake_up, wake_up_stretch | tt, ss, ff | 3 |
| dc8 | the converter on the eight DC inputs of `tests/cases/dc8/inputs.spice` at 1 MS/s, logic as RTL through d_cosim; `benches/dc8.py` gives the error from the best line and from the ideal line | function_tt, function | tt, ss, ff | 3 |
| power | the converter on a 490 kHz sine, logic as kit cells (extracted), power of VDDA, VDDD and the reference over four conversions | active_power | tt | 1 |
| powerdown | the converter, logic as kit cells, EN falls in mid-conversion with CLK running; VDDA, VDDD and VREF currents over the last 500 ns of 3 us; the top plates' excursion | powerdown_current, powerdown_total_ua | ff | 1 |
| stress | the converter from the power-down state, logic as RTL through d_cosim, four conversions (+1.19 V, -1.19 V, +0.66 V, +10.5 mV); `benches/stress.py` reads the expanded netlist and the waveform of every terminal, and gives the largest voltage between two terminals but the bulk and the largest forward junction over every device of the switches, drivers, arrays and comparator, with the worst device of each block | device_stress_v, junction_forward_v | tt, ss, ff | 3 |
| clock_gate | the logic alone as kit cells (extracted), EN rising and falling at four CLK phases each; `benches/clock_gate.py` counts runt pulses and edges of the registers' clock while EN is low, and the CLK edges to the reset release | clock_gate_runt, clock_gate_closed, clock_gate_release | tt, ss, ff | 3 |
| input_load | the converter as in dc8 on a steady input and two full-scale steps: each input's charge a conversion, the kick at track start, VREF's average and peak current; for the datasheet, no row reads it, so CI does not run it | none | tt, ss, ff by hand | |
| model | block runs of the netlist under test at the corner and sample (`benches/model_params.py` with the decks in `benches/model/`: group and parasitic capacitance by AC, switch on-resistance and pedestal, off-current, group settling, trip point at four common modes and .noise), then the model on a 4096-conversion record and a 2^16-conversion ramp | sndr, sndr_stretch (10 samples a corner), dnl | tt, ss, ff | 31 |
| agree | the model's block runs at tt, then the dc8 deck with the same netlist, and the model on the same eight inputs | model_agreement | tt | 1 |
| comparator | bias, eqgen and comparator, +-1.2 mV at input common modes 0 V and 0.6 V with the converter's equalisation; decision time and the SR hold's inputs | decision_time, latch_set_reset_exclusive | tt, ss, ff | 3 |
| offset | the same from the bias's operating point at common mode 0 V and 0.6 V, bisection of the trip point over one 61 ns decision cycle a trial | offset_sigma (30 samples) | tt | 30 |
| comparator_memory | trip point of a decision right after a +-600 mV one against after +-2 mV, the converter's timing, floating top plates | comparator_memory | tt, ss, ff | 3 |
| preamp_ac | preamp gain and time constant over input common mode 0-0.65 V, gain at the LCLK edge, supply current | preamp_gain, preamp_tau, preamp_gain_lclk, preamp_current | tt, ss, ff | 3 |
| bias_start | bias with its preamp load from EN low, a real EN edge; settling to 2% | bias_startup | tt, ss, ff | 3 |
| bias_loop | beta multiplier's loop opened at M2's gate (bench-only 1 GH and 1 F), loaded by the preamp | bias_stability | tt, ss, ff | 3 |
| tgate_ron | sampling switch on-resistance over 0-1.2 V, tau spread; first track after a hold to 1/8 LSB | switch_tau_spread, switch_track_settle | ss | 1 |
| tgate_leak | sampling switch off-current into a held plate, input and plate at 0, 0.6, 1.2 V; the pair's power-down current | switch_leakage, switch_powerdown_current | ff | 1 |
| tgate_stress | largest voltage across any two terminals but the bulk of each switch device, 490 kHz tone and 1.2 V DC | switch_stress_v | tt, ss, ff | 3 |
| hold_step | one side's switch, drivers and array at the hold edge, DC inputs over 0-1.2 V; HD3 of the held transfer; B4's move | sampling_hd3_dbc | tt, ss, ff | 3 |
| dac_settle | one side's DAC and drivers, kit flip-flops on CLK driving SAMPLE and D; each group's step to 1/8 LSB from the CLK edge; VREF and B4 extremes | dac_settling | ss | 1 |
| logic | command `sh tb/run.sh`: the testbench at WAKE_CYCLES 6, 8 and 13 and the reset test, in Icarus | logic_bench, logic_reset | tt | 1 |
| flow | command `sh flow/run.sh`: the stock ORFS flow of sar_ctrl on sky130hd, then both corners timed on the final database | flow_violations, flow_setup_slack, flow_hold_slack | tt | 1 |

## Times

Each run's time is taken from its folder, from the first file that signoff writes to the last
line of its log, one thread each, with the 8-core machine fully loaded by the same CI run. The
table is written by `make tables` after `.ci/run` on a fresh clone (2026-12-26). All of `.ci/run`
took 32 minutes on the 8-core machine. That run shared the machine with other simulations: the
100-sample offset record (three runs at once) in its first 20 minutes and the input_load bench
(three runs) in its last 8, so its times are longer than on an idle machine by an amount that
was not measured.

<!-- generated by doc/tables.py from the run folders' file times: do not edit -->

| part | bench | runs | core-minutes |
|---|---|---|---|
| converter | agree | 1 | 8.29 |
| converter | bias_loop | 3 | 0.02 |
| converter | bias_start | 3 | 0.06 |
| converter | clock_gate | 3 | 13.05 |
| converter | comparator | 3 | 1.49 |
| converter | comparator_memory | 3 | 6.66 |
| converter | dac_settle | 1 | 0.68 |
| converter | dc8 | 3 | 20.84 |
| converter | flow | 1 | 1.77 |
| converter | hold_step | 3 | 5.88 |
| converter | logic | 1 | 0.07 |
| converter | model | 31 | 51.82 |
| converter | offset | 30 | 18.10 |
| converter | power | 1 | 22.16 |
| converter | powerdown | 1 | 6.36 |
| converter | preamp_ac | 3 | 0.75 |
| converter | stress | 3 | 10.32 |
| converter | tgate_leak | 1 | 0.06 |
| converter | tgate_ron | 1 | 0.71 |
| converter | tgate_stress | 3 | 6.43 |
| converter | wake | 3 | 16.93 |
| faults | bias_start | 3 | 0.06 |
| faults | logic | 1 | 0.08 |
| faults | model | 1 | 1.36 |
| faults | stress | 3 | 9.34 |
| comparator | comparator | 3 | 1.19 |

Sums: converter 192.5, faults 10.8, comparator 1.2; in all 204.5 core-minutes.

<!-- end of generated bench times -->

The planted faults rerun their rows' benches at every corner; their runs are the "faults" part.
The sum must stay under 200 core-minutes, so that CI fits its 120 minutes on a 2-core machine.
This run's sum, 204.5 core-minutes, is over that budget as measured on the shared machine; the
model (51.8 core-minutes against 34.9 in the CI run of 2026-12-25 on an idle machine) and the
new clock_gate and stress benches (13.1 and 10.3) carry the rise. It stays open until a run on
an idle machine shows it under 200, or the clock_gate bench is shortened.

Measurements that the project writes have unit tests in `tests/` (`make unit`): the posts of dc8,
wake, clock_gate and stress, the offset record, the table generator (`doc/tables.py`), the model and its block runs' readers (`model/sar_model.py`, `benches/model_params.py`,
`benches/agree.py`), the flow's report reader (`flow/flow_report.py`) and the placement program
(`layout/place.py`).
