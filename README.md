# zanrailsar

A 10-bit, 1 MS/s fully differential SAR ADC hard macro in SKY130 (sky130A) for PMIC telemetry:
it reads rails, load currents and die temperature, and sleeps between bursts, so its main
figure is wake-up, the time from EN to the first right code. Input +-1.2 V differential about a
0.6 V common mode, reference 1.2 V, supplies 1.7-1.9 V, -40 to 105 C. Top-plate sampling on a
binary-weighted MIM DAC with monotonic switching, a preamplified StrongARM comparator, a
beta-multiplier bias, and SystemVerilog control synthesised to sky130_fd_sc_hd. The bias starts
while the converter tracks, so the first code comes about 1.2 us after EN.

## Block diagram

```
           VREF (1.2 V, 50 ohm)                       VDDA 1.7-1.9 V     VDDD 1.7-1.9 V
              |                                            |                  |
        +-----+------+  D_P[8:0]                           |                  |
        | cdac_drv x2|<--------------------------------+   |                  |
        +-----+------+  D_N[8:0]  (B4 tracks VIN       |   |                  |
              | bottom plates      while sampling)     |   |                  |
VINP -[tgate]-+-- cdac_array (P) -- TOPP --+           |   |                  |
              |                            +-[preamp]--+-[latch]-- CMPP ----> sar_ctrl --> DOUT[9:0], DRDY
VINN -[tgate]-+-- cdac_array (N) -- TOPN --+    ^ IBIAS     ^ LCLK             (SystemVerilog,
     ^ SAMPLE                                   |           |                   sky130_fd_sc_hd)
     +------------------------- [bias] <-- EN --+  PD  <----+---- SAMPLE, LCLK, PD, D_P, D_N
                                                                CLK (16 MHz), EN
```

## Results

@RESULTS@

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
