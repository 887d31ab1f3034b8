# zanrailsar

A 10-bit, 1 MS/s fully differential SAR ADC hard macro in SKY130 (sky130A) for PMIC telemetry:
it reads rails, load currents and die temperature, and sleeps between bursts, so its main
figure is wake-up, the time from EN to the first right code. Input +-1.2 V differential about a
0.6 V common mode, reference 1.2 V, supplies 1.7-1.9 V, -40 to 105 C. Top-plate sampling through
bootstrapped switches on a binary-weighted MIM DAC with monotonic switching, a preamplified
StrongARM comparator (drawn, with its preamp outputs equalised after each DAC step), a
beta-multiplier bias, and SystemVerilog control synthesised to sky130_fd_sc_hd. The bias starts
while the converter tracks, so the first code comes about 1.2 us after EN.

## Block diagram

```
           VREF (1.2 V, 50 ohm, 24 pF on the drivers)            VDDA 1.7-1.9 V   VDDD 1.7-1.9 V
              |                                                       |                |
        +-----+------+  D_P[8:0], D_N[8:0]                            |                |
        | cdac_drv x2|<-------------------------------------------+   |                |
        +-----+------+  (B4 tracks VIN while sampling)            |   |                |
              | bottom plates                                     |   |                |
VINP -[tgate]-+-- cdac_array (P) -- TOPP --+                      |   |                |
              |                            +-[preamp]-+-[latch]-- CMPP ---> sar_ctrl --> DOUT[9:0], DRDY
VINN -[tgate]-+-- cdac_array (N) -- TOPN --+   ^  ^ EQ            ^ LCLK  (SystemVerilog,
     ^ SAMPLE   (bootstrapped)                 |  +--[eqgen]<-EQR |        sky130_fd_sc_hd)
     |                                 IBIAS   |                  |
     +---------------------- [bias] <-- EN ----+-- PD <-----------+---- SAMPLE, LCLK, EQR, PD, D_P, D_N
                                                                       CLK (16 MHz), EN
```

## Results

From the `signoff run` that `.ci/run` made on a fresh clone on 2026-12-25 (SIGNOFF OPEN: every
row met but preamp_tau, which is recorded as out of reach). "Extracted" marks benches that
simulate the preamp and the latch extracted from their drawn layout, with every other block as
its schematic (signoff's own table calls these runs schematic, because not every cell of the
bench is drawn). "Schematic" marks benches without the comparator. "Model" marks the behavioural
model with its parameters from block runs of the same netlists at the same corner and mismatch
sample. Figures at corners that a row does not judge are left out; the datasheet gives more.

| row (specification) | limit | tt | ss | ff | netlist, bench |
|---|---|---|---|---|---|
| wake_up: EN to the first right code | <= 2 us (stretch 1.5 us) | 1.2193 us | 1.2193 us | 1.2193 us | extracted, wake |
| decision_time, 1.2 mV | <= 20 ns at ss | | 5.07 ns | | extracted, comparator |
| offset_sigma, 30 samples | <= 2 mV at tt | 1.82 mV | | | extracted, offset |
| active_power, 1 MS/s | <= 250 uW at tt | 144.6 uW | | | extracted, power |
| powerdown_current (VDDA) | <= 5 uA at ff | | | 0.016 uA | extracted, powerdown |
| sndr, -0.5 dBFS at 490 kHz, least of 10 samples | >= 56 dB (stretch 59 dB) | 60.57 dB | 61.04 dB | 59.43 dB | model, model |
| function_tt: error from the best line, 8 DC inputs | <= 1 LSB at tt | 0.53 LSB | | | extracted, dc8 |
| function: error from the ideal line | <= 24 LSB | 5.97 LSB | 6.97 LSB | 3.97 LSB | extracted, dc8 |
| bias_startup, to 2% | <= 500 ns | 60.6 ns | 76.0 ns | 49.2 ns | extracted preamp load, bias_start |
| bias_stability, peak loop gain | <= -1 dB | -6.67 dB | -6.57 dB | -6.74 dB | extracted preamp load, bias_loop |
| model_agreement, codes on the 8 DC inputs | <= 1 LSB at tt | 0 LSB | | | extracted and model, agree |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | RTL in Icarus, logic |
| flow_violations, flow setup and hold slack | 0, >= 0 ns | 0; 4.785 ns; 0.156 ns | | | sky130_fd_sc_hd, slow and fast, flow |

The project's own rows (block budgets of the plan and the review record):

| row | limit | tt | ss | ff | netlist, bench |
|---|---|---|---|---|---|
| switch_leakage | <= 5 nA at ff | | | 1.46 nA | schematic, tgate_leak |
| switch_powerdown_current | <= 0.3 uA at ff | | | 0.0023 uA | schematic, tgate_leak |
| switch_tau_spread | <= 0.4 ns at ss | | 0.127 ns | | schematic, tgate_ron |
| switch_track_settle | <= 312.5 ns at ss | | 34.9 ns | | schematic, tgate_ron |
| switch_stress_v | <= 1.95 V | 1.892 V | 1.933 V | 1.937 V | schematic, tgate_stress |
| sampling_hd3_dbc | <= -67 dBc | -125.5 dBc | -118.4 dBc | -81.6 dBc | schematic, hold_step |
| dac_settling, from the CLK edge | <= 28 ns at ss | | 13.97 ns | | schematic, dac_settle |
| preamp_gain, common mode 0-0.65 V | >= 10 | 31.9 | 35.3 | 20.0 | extracted, preamp_ac |
| preamp_gain_lclk, at the latch clock edge | >= 10 | 13.5 | 10.15 | 13.2 | extracted, preamp_ac |
| preamp_tau | <= 2.5 ns at ss | | **62.1 ns, unmet** | | extracted, preamp_ac |
| preamp_current | <= 40 uA at tt | 35.8 uA | | | extracted, preamp_ac |
| comparator_memory | <= 0.29 mV | 0.012 mV | 0.008 mV | 0.012 mV | extracted, comparator_memory |
| latch_set_reset_exclusive | <= 0.3 V | 0.051 V | 0.065 V | 0.042 V | extracted, comparator |
| dnl, 2^16-conversion ramp | <= 0.5 LSB at tt | 0.108 LSB | | | model, model |

preamp_tau is out of reach within the current budget after four recorded attempts (doc/attempts):
the preamp integrates between equalisations, and what the latch sees is preamp_gain_lclk.
preamp_gain_lclk at ss is the thinnest margin (1.5 %), and offset_sigma the next (9 %). The model
finds the largest loss of SNDR in the comparator's input capacitance, which changes as a pair
device turns off (design notes, the model).

The drawn comparator alone (`signoff run signoff/comparator.toml`, same CI run): SIGNOFF PASS,
zero DRC errors in both decks, LVS matched, preamp 3405.8 um2 and latch 2000.1 um2, decision time
in its own bench 4.21 ns at tt, 5.07 ns at ss and 3.82 ns at ff. The three planted faults of the
converter configuration are caught: the DAC generator's 127-unit B7 by dnl (1.04 LSB), the
logic's wake counter by logic_bench, and the bias start-up gate by bias_start; the layout fault
of the comparator configuration by LVS. Power at tt is VDDA 97.3 uW, VDDD 38.3 uW, reference
9.0 uW; in power-down at ff VDDD draws 22.2 uA (the logic's leakage). Codes at tt for the eight
inputs -1.18 ... +1.18 V: 14, 161, 313, 461, 600, 744, 891, 1009 (ideal 8, 157, 311, 460, 601,
746, 896, 1015); the gain error is the top plates' parasitic, and the model gives the same codes.

![comparator layout](doc/comparator_layout.png)

## Commands

    make dc8     # the main job: the converter (transistors, extracted comparator, logic as RTL
                 # through d_cosim) at typical on the eight DC inputs, printing its codes and
                 # errors; about 5 minutes, silent until signoff prints its result
    make test    # the tests, as CI runs them (.ci/run): build from source, unit tests,
                 # signoff run on each configuration in signoff/, then signoff/pending; about
                 # 25 minutes on 8 cores (about 130 core-minutes), silent for most of that
                 # while signoff runs the benches

`make` alone builds what is built from source: the control logic (yosys to sky130_fd_sc_hd, its
cell netlist for ngspice, and its RTL compiled for Icarus), the DAC array's netlist from its
generator, and the comparator's layout (placement by `layout/place.py`, drawing by Magic) in
build/. Other targets:

| target | what | time |
|---|---|---|
| `make tb` | the logic's testbench and reset test in Icarus | seconds |
| `make flow` | the logic through the stock OpenROAD flow, timed at slow and fast | 2 minutes |
| `make linearity PARAMS=file` | the model's INL and DNL from a 2^18-conversion histogram, into doc/model-linearity.md | 15 seconds |
| `make sweep PARAMS=file` | the model's SNDR against frequency and amplitude, into doc/model-sweep.md | 15 seconds |
| `make figures` | the datasheet's plots: the model at tt, the wake at tt, the comparator layout | 10 minutes |

PARAMS is a parameter file that the model bench writes in its run folder (`params.json`);
`make figures` makes the one at tt.

## Tools

- `signoff`, the project's sign-off command, installed on the machine (`signoff help`). It runs
  the benches at the corners, checks the drawn cells (DRC, LVS, extraction) and holds each figure
  to the locked rows. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that all that failed stands in `signoff/pending`, and CI passes on it; SIGNOFF FAIL fails
  CI.
- ngspice 45 (with d_cosim), Icarus Verilog, yosys (with read_slang), OpenROAD with
  OpenROAD-flow-scripts (`$FLOW_HOME`), Magic and KLayout, GNU make, and the sky130A kit under
  `$PDK_ROOT`.
- Python 3 with NumPy (the model and its block runs; `.ci/run` installs NumPy from PyPI if it is
  missing); the plots of `make figures` use Debian's python3-matplotlib on /usr/bin/python3.

## Repository

- `spice/`: the leaf blocks, one hand-written subcircuit a file (tgate, cdac_drv, preamp, latch,
  eqgen, bias) and cdac_array, typed out by `spice/gen_cdac.py`; the levels above
  (comparator.spice; sar_adc.spice with sar_core, the analog, and sar_adc, the analog and the
  logic) with their estimated wire loads.
- `rtl/`: sar_ctrl.sv, its synthesis script and the cell-netlist converter.
- `tb/`: the logic's self-checking testbench, its model of the analog and the reset test.
- `flow/`: the OpenROAD flow script, its configuration, constraints and report reader.
- `model/`: the behavioural model, its ideal parameters, the linearity and sweep records and the
  plots.
- `layout/`: the placement program and the Magic script that draw the preamp and the latch.
- `benches/`: the decks and their measurement scripts; `benches/model/` holds the model's block
  runs (doc/benches.md lists them).
- `signoff/`: zanrailsar.toml (cells, benches, the project's own rows, faults), comparator.toml
  (the drawn comparator alone), the locked copy of the specification's rows, and `pending`, the
  list of what is not met or not built yet.
- `tests/`: unit tests; `tests/cases/` holds the inputs the project writes, `tests/faults/` the
  planted faults that signoff applies to a copy.
- `doc/`: the datasheet, design notes (each failure, its cause, its fix), the design review
  record, the bench list, the model's records, the records of the attempts on unmet rows, and the
  plots.
