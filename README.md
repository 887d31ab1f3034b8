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

Every figure below is **schematic** (transistor-level netlists with junction areas and estimated
wire loads), from `signoff sim signoff/zanrailsar.toml BENCH --corner C` runs of 2026-12-25.
No block is drawn yet, and the model is not built: those rows stand in `signoff/pending`.

| row (specification) | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| wake_up: EN to the first right code | <= 2 us (stretch 1.5 us) | 1.219 us | 1.219 us | 1.219 us | wake |
| function_tt: error from the best line, 8 DC inputs | <= 1 LSB at tt | 0.51 LSB | (0.87 LSB) | (0.80 LSB) | dc8 |
| function: error from the ideal line | <= 24 LSB | 1.5 LSB | 3.0 LSB | 6.0 LSB | dc8 |
| active_power, 1 MS/s | <= 250 uW at tt | 101.1 uW | - | - | power |
| powerdown_current (VDDA) | <= 5 uA at ff | - | - | 0.015 uA | powerdown |
| decision_time, 1.2 mV | <= 20 ns at ss | - | 1.94 ns | - | comparator |
| offset_sigma, common mode 0 V, 30 samples | <= 2 mV at tt | **2.44 mV, unmet** | - | - | offset |
| bias_startup, to 2% | <= 500 ns | 61 ns | 76 ns | 49 ns | bias_start |
| bias_stability, peak loop gain | <= -1 dB | -6.7 dB | -6.6 dB | -6.7 dB | bias_loop |
| sndr, model | >= 56 dB | not built | | | model |
| model_agreement | <= 1 LSB at tt | not built | | | agree |
| logic_bench, logic_reset | 0 failures | not built | | | logic |
| flow violations, setup and hold slack | 0, >= 0 ns | not built | | | flow |

The project's own rows (block budgets of the plan):

| row | limit | figure | bench |
|---|---|---|---|
| switch_leakage | <= 5 nA at ff | 1.9 nA | tgate_leak |
| switch_tau_spread | <= 0.4 ns at ss | **0.99 ns, unmet** (0.29 ns at tt) | tgate_ron |
| dac_settling | <= 28 ns at ss | 12.7 ns | dac_settle |
| preamp_gain | >= 10 | **5.7 tt, 6.9 ss, 1.6 ff, unmet** | preamp_ac |
| preamp_tau | <= 2.5 ns at ss | **6.1 ns, unmet** | preamp_ac |
| preamp_current | <= 40 uA at tt | 31.3 uA | preamp_ac |

Also read from those runs: power at tt is VDDA 74.6 uW, VDDD 17.7 uW, reference 8.8 uW. From the
`signoff run` of CI (`.ci/run`, 2026-12-25), powerdown at ff: VDDD draws 12.6 uA (the logic
cells' leakage) and the reference 0.005 uA; the top plates stay between 0.008 V and 1.067 V when
EN falls in mid-conversion. That whole run took about 20 minutes on the 8-core machine. Codes at tt for the eight
inputs -1.18 ... +1.18 V: 7, 156, 311, 460, 601, 747, 897, 1016 (ideal 8, 157, 311, 460, 601,
746, 896, 1015); gain error +0.26%.

## Commands

    make dc8     # the main job: the converter (transistors, logic as cells) at typical on the
                 # eight DC inputs, printing its codes and their errors
    make test    # the tests, as CI runs them (.ci/run): build from source, unit tests,
                 # signoff run on each configuration in signoff/, then signoff/pending

`make` alone builds what is built from source: the control logic (yosys to sky130_fd_sc_hd, then
its cell netlist for ngspice, in build/) and the DAC array's netlist from its generator.

## Tools

- `signoff`, the project's sign-off command, installed on the machine (`signoff help`). It runs
  the benches at the corners and holds each figure to the locked rows. Its last line is the
  verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
  `signoff/pending`, and CI passes on it; SIGNOFF FAIL fails CI.
- ngspice 45, yosys (with read_slang), Python 3 (standard library), GNU make, and the sky130A kit
  under `$PDK_ROOT`.

## Repository

- `spice/`: the leaf blocks, one hand-written subcircuit a file (tgate, cdac_drv, preamp, latch,
  bias) and cdac_array, typed out by `spice/gen_cdac.py`; the levels above (comparator.spice,
  sar_adc.spice) with their estimated wire loads.
- `rtl/`: sar_ctrl.sv, its synthesis script and the cell-netlist converter.
- `benches/`: the decks and their measurement scripts (`docs/benches.md` lists them).
- `signoff/`: zanrailsar.toml (cells, benches, the project's own rows), the locked copy of the
  specification's rows, and `pending`, the list of what is not met or not built yet.
- `tests/`: unit tests; `tests/cases/` holds the inputs the project writes.
- `docs/`: design notes (each failure, its cause, its fix), the review table, the bench list.
