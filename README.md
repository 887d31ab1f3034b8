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
row met but preamp_tau, and the model's and the logic's rows not built yet). "Extracted" marks
benches that simulate the preamp and the latch extracted from their drawn layout, with every other
block as its schematic (signoff's own table calls these runs schematic, because not every cell
of the bench is drawn). "Schematic" marks benches without the comparator. Figures at corners that
a row does not judge are left out.

| row (specification) | limit | tt | ss | ff | netlist, bench |
|---|---|---|---|---|---|
| wake_up: EN to the first right code | <= 2 us (stretch 1.5 us) | 1.2193 us | 1.2193 us | 1.2193 us | extracted, wake |
| function_tt: error from the best line, 8 DC inputs | <= 1 LSB at tt | 0.58 LSB | | | extracted, dc8 |
| function: error from the ideal line | <= 24 LSB | 2.97 LSB | 3.97 LSB | 0.97 LSB | extracted, dc8 |
| active_power, 1 MS/s | <= 250 uW at tt | 144.1 uW | | | extracted, power |
| powerdown_current (VDDA) | <= 5 uA at ff | | | 0.016 uA | extracted, powerdown |
| decision_time, 1.2 mV | <= 20 ns at ss | | 5.07 ns | | extracted, comparator |
| offset_sigma, 30 samples | <= 2 mV at tt | 1.34 mV | | | extracted, offset |
| bias_startup, to 2% | <= 500 ns | 60.6 ns | 76.0 ns | 49.2 ns | extracted preamp load, bias_start |
| bias_stability, peak loop gain | <= -1 dB | -6.67 dB | -6.57 dB | -6.74 dB | extracted preamp load, bias_loop |
| sndr, model | >= 56 dB | not built | | | model |
| model_agreement | <= 1 LSB at tt | not built | | | agree |
| logic_bench, logic_reset | 0 failures | not built | | | logic |
| flow violations, setup and hold slack | 0, >= 0 ns | not built | | | flow |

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
| preamp_gain, common mode 0-0.65 V | >= 10 | 43.5 | 48.2 | 27.0 | extracted, preamp_ac |
| preamp_gain_lclk, at the latch clock edge | >= 10 | 13.6 | 10.3 | 14.2 | extracted, preamp_ac |
| preamp_tau | <= 2.5 ns at ss | | **84.2 ns, unmet** | | extracted, preamp_ac |
| preamp_current | <= 40 uA at tt | 35.8 uA | | | extracted, preamp_ac |
| comparator_memory | <= 0.29 mV | 0.010 mV | 0.009 mV | 0.013 mV | extracted, comparator_memory |
| latch_set_reset_exclusive | <= 0.3 V | 0.051 V | 0.065 V | 0.042 V | extracted, comparator |

preamp_tau is out of reach within the current budget after four recorded attempts (doc/attempts):
the preamp integrates between equalisations, and what the latch sees is preamp_gain_lclk. On the
schematic it reads 46.5 ns at ss, the gain at the clock edge 21.0, 16.8 and 19.1, and the offset
1.61 mV (`signoff sim signoff/zanrailsar.toml BENCH --corner C --schematic`, 2026-12-25).

The drawn comparator alone (`signoff run signoff/comparator.toml`, same CI run): SIGNOFF PASS,
zero DRC errors in both decks, LVS matched, preamp 3405.8 um2 and latch 2000.1 um2, decision time
in its own bench 4.23 ns at tt, 5.07 ns at ss and 3.83 ns at ff against 1.58, 1.72 and 1.62 ns on
the schematic; the planted layout fault is caught by LVS, and the planted bias fault by
bias_start. Power at tt is VDDA 96.9 uW, VDDD 38.2 uW, reference 9.1 uW; in power-down at ff VDDD
draws 22.2 uA (the logic's leakage) and the top plates stay between 0.027 V and 1.052 V. Codes at tt
for the eight inputs -1.18 ... +1.18 V: 11, 159, 312, 460, 601, 745, 894, 1012 (ideal 8, 157,
311, 460, 601, 746, 896, 1015).

![comparator layout](doc/comparator_layout.png)

## Commands

    make dc8     # the main job: the converter (transistors, extracted comparator, logic as RTL
                 # through d_cosim) at typical on the eight DC inputs, printing its codes and errors
    make test    # the tests, as CI runs them (.ci/run): build from source, unit tests,
                 # signoff run on each configuration in signoff/, then signoff/pending

`make` alone builds what is built from source: the control logic (yosys to sky130_fd_sc_hd, its
cell netlist for ngspice, and its RTL compiled for Icarus), the DAC array's netlist from its
generator, and the comparator's layout (placement by `layout/place.py`, drawing by Magic) in
build/. `make layout-png` redraws doc/comparator_layout.png.

## Tools

- `signoff`, the project's sign-off command, installed on the machine (`signoff help`). It runs
  the benches at the corners, checks the drawn cells (DRC, LVS, extraction) and holds each figure
  to the locked rows. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that all that failed stands in `signoff/pending`, and CI passes on it; SIGNOFF FAIL fails
  CI.
- ngspice 45 (with d_cosim), Icarus Verilog, yosys (with read_slang), Magic and KLayout,
  Python 3 (standard library), GNU make, and the sky130A kit under `$PDK_ROOT`.

## Repository

- `spice/`: the leaf blocks, one hand-written subcircuit a file (tgate, cdac_drv, preamp, latch,
  eqgen, bias) and cdac_array, typed out by `spice/gen_cdac.py`; the levels above
  (comparator.spice; sar_adc.spice with sar_core, the analog, and sar_adc, the analog and the
  logic) with their estimated wire loads.
- `rtl/`: sar_ctrl.sv, its synthesis script and the cell-netlist converter.
- `layout/`: the placement program and the Magic script that draw the preamp and the latch.
- `benches/`: the decks and their measurement scripts (doc/benches.md lists them).
- `signoff/`: zanrailsar.toml (cells, benches, the project's own rows), comparator.toml (the
  drawn comparator alone), the locked copy of the specification's rows, and `pending`, the list
  of what is not met or not built yet.
- `tests/`: unit tests; `tests/cases/` holds the inputs the project writes, `tests/faults/` the
  planted faults that signoff applies to a copy.
- `doc/`: design notes (each failure, its cause, its fix), the design review record, the bench
  list, the records of the attempts on unmet rows, and the layout picture.
