# zanrailsar: datasheet

zanrailsar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro in SKY130 (sky130A) for PMIC
telemetry. It converts continuously while EN is high and sleeps, drawing only leakage, while EN is
low. Its main figure is wake-up: the bias starts while the first sample is tracked, so the first
right code comes about 1.22 us after EN rises.

The converter samples on its top plates through bootstrapped switches onto two binary-weighted
MIM arrays (512 units of 3.4 x 3.4 um a side) with monotonic switching. A preamplifier, whose
outputs are equalised after each DAC step, drives a StrongARM latch. A beta-multiplier bias with
start-up and power-down feeds the preamp, and the conversion control is SystemVerilog
synthesised to sky130_fd_sc_hd.

## Pins

| pin | kind | description |
|---|---|---|
| VDDA | supply | analog, 1.7-1.9 V |
| VDDD | supply | logic, 1.7-1.9 V |
| VSS | ground | the one ground and substrate tie |
| VREF | input | 1.2 V reference, from a source of 50 ohm or less; 24 pF of decoupling is on chip |
| VINP, VINN | input | 0 to 1.2 V each about a 0.6 V common mode; full scale +-1.2 V differential |
| CLK | input | 16 MHz, VDDD levels |
| EN | input | 1: convert at CLK/16; 0: power-down and reset (asynchronous) |
| DOUT[9:0] | output | offset binary, 512 at 0 V; full scale about +-1.22 V (the gain error below) |
| DRDY | output | high for one CLK cycle with each new DOUT |

## Operating conditions

| condition | range |
|---|---|
| VDDA, VDDD | 1.7 to 1.9 V |
| temperature | -40 to 105 C |
| VREF | 1.2 V |
| CLK | 16 MHz (62.5 ns), 1 MS/s |
| input source | 50 ohm a side |

The corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistors and capacitors high) and ff
(1.9 V, 105 C, resistors and capacitors low).

## Timing

A conversion takes 16 CLK cycles. SAMPLE is high in cycles 0 to 4 (312.5 ns of tracking) and
falls at the start of cycle 5, which is the sampling instant. Cycles 5 to 14 take the ten
decisions, MSB first, with the latch clocked in the low half of each cycle. The rising CLK edge
that ends cycle 14 loads DOUT and raises DRDY for one cycle, 10 cycles (625 ns) after the
sampling instant; the bottom plates return to VREF in cycle 15, one cycle before tracking.

| event | CLK rising edges after EN rises |
|---|---|
| reset released (two-flop synchroniser) | 2 |
| first track | WAKE_CYCLES + 1 = 9 cycles |
| first DRDY | 2 + WAKE_CYCLES + 10 = 20 |
| later DRDY | every 16 |

EN low resets the logic at once: SAMPLE low, every bottom plate at VREF, the preamp tail and the
bias off. The logic's testbench (tb/) checks this timing on the RTL.

![wake waveform](wake.png)

## Results

Every row of the specification, with the run that made its figure. "Extracted" marks benches
that simulate the preamp and the latch extracted from their layout, with every other block as its
schematic; "model" marks the behavioural model with parameters from block runs of that netlist
at the same corner and mismatch sample.

All figures are from the `signoff run signoff/zanrailsar.toml` of `.ci/run` on a fresh clone
on 2026-12-25, and the comparator's from `signoff run signoff/comparator.toml` in the same run.

| row (specification) | limit | tt | ss | ff | label, bench |
|---|---|---|---|---|---|
| wake-up, EN to the first right code | <= 2 us (stretch 1.5 us) | 1.2193 us | 1.2193 us | 1.2193 us | extracted, wake |
| comparator decision time, 1.2 mV | <= 20 ns at ss | 4.21 ns | 5.07 ns | 3.82 ns | extracted, comparator |
| comparator offset sigma, 30 samples | <= 2 mV at tt | 1.82 mV | | | extracted, offset |
| supply and reference power, 1 MS/s | <= 250 uW at tt | 144.6 uW | | | extracted, power |
| power-down VDDA current | <= 5 uA at ff, 105 C | | | 0.016 uA | extracted, powerdown |
| SNDR, -0.5 dBFS at 490 kHz, least of 10 samples | >= 56 dB (stretch 59 dB) | 60.57 dB | 61.04 dB | 59.43 dB | model, model |
| code error from the best line, 8 DC inputs | <= 1 LSB at tt | 0.53 LSB | | | extracted, dc8 |
| code error from the ideal line, 8 DC inputs | <= 24 LSB | 5.97 LSB | 6.97 LSB | 3.97 LSB | extracted, dc8 |
| bias start-up to 2 % | <= 500 ns | 60.6 ns | 76.0 ns | 49.2 ns | extracted load, bias_start |
| bias loop gain, peak | <= -1 dB | -6.67 dB | -6.57 dB | -6.74 dB | extracted load, bias_loop |
| model against transistors, 8 DC inputs | <= 1 LSB at tt | 0 LSB | | | extracted and model, agree |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL (Icarus), logic |
| logic flow: violations, setup slack, hold slack | 0, >= 0, >= 0 | 0, 4.785 ns, 0.156 ns | | | sky130_fd_sc_hd at slow and fast with a 5 % derate, flow |

Power at tt is 97.3 uW on VDDA, 38.3 uW on VDDD and 9.0 uW from VREF. In power-down at ff and
105 C, VDDD draws 22.2 uA (the logic's leakage) and VREF 0.005 uA. At tt the eight inputs -1.18,
-0.83, -0.47, -0.12, 0.21, 0.55, 0.9 and 1.18 V read 14, 161, 313, 461, 600, 744, 891 and 1009
(ideal 8, 157, 311, 460, 601, 746, 896, 1015). The gain error is the top plates' parasitic
against the B4 group that tracks the input: full scale is about 1.22 V.

The project's own rows hold the blocks to the plan's budgets; README lists them. One
specification row is unmet: the preamp's time constant (at most 2.5 ns at ss) reads 62.1 ns
extracted. Four recorded attempts showed it out of reach within the 40 uA budget; the preamp
integrates between equalisations, and the latch sees a gain of 10.15 at its clock edge at ss.

The MSB step takes the falling top plate to about -0.38 V for a few nanoseconds (the wake
waveform at tt), so the comparator's pair gates see about 2.2 V to their bulk for that time, above
the 1.8 V devices' rating. No row holds this yet; it is open in the design notes.

## The model

The model (`model/sar_model.py`) converts a coherent record of 4096 samples at bin 2007
(490.0 kHz) at -0.5 dBFS. Its parameters come from block runs at each corner and mismatch sample
(`benches/model_params.py`): each group's capacitance as drawn, the top plates' parasitic against
both plate voltages, the switch's on-resistance, hold pedestal and off-current against input, each
group's settling at the decision, the comparator's trip point at four common modes, and its
noise. The comparator's noise is an estimate from `.noise` (ngspice's devices are silent in a
transient). Each term's share of the error is printed beside the SNDR.

The SNDR row is met at every corner and sample, and the stretch row of 59 dB too. From the same
CI run, 10 fixed-seed samples a corner:

| figure | tt | ss | ff |
|---|---|---|---|
| SNDR, least and most | 60.57-61.00 dB | 61.04-61.26 dB | 59.43-60.17 dB |
| SFDR, least | 71.5 dB | 79.2 dB | 66.2 dB |
| ENOB, least | 9.77 | 9.85 | 9.58 |
| DNL, largest (2^16-conversion ramp) | 0.12 LSB | 0.13 LSB | 0.12 LSB |
| INL, largest (end-point fit) | 0.32 LSB | 0.20 LSB | 0.55 LSB |
| missing codes | 0 | 0 | 0 |
| Cs a side; parasitic over Cs | 12.9 pF; 2.0-2.1 % | 15.2 pF; 1.7-1.8 % | 10.9 pF; 2.5-2.6 % |
| switch on-resistance, largest | 68 ohm | 60 ohm | 94 ohm |
| group settling time constant, largest | 2.7 ns | 2.5 ns | 4.4 ns |
| comparator noise, input-referred (estimate) | 98-149 uV | 90-146 uV | 107-159 uV |
| trip point's spread over common mode 0-0.65 V | 0.02-0.14 mV | 0.03-0.16 mV | 0.02-0.22 mV |

The shares of the worst sample at each corner, in mV rms at the input (each term alone, against
the 0.675 mV of quantisation):

| term | tt (sample 7) | ss (sample 7) | ff (sample 8) |
|---|---|---|---|
| comparator input capacitance against both plates | 0.22 | 0.04 | 0.54 |
| comparator noise (estimate) | 0.13 | 0.12 | 0.15 |
| offset against common mode | 0.07 | 0.06 | 0.05 |
| unit mismatch | 0.05 | 0.06 | 0.03 |
| hold pedestal against input | 0.03 | 0.02 | 0.08 |
| kT/C | 0.03 | 0.02 | 0.04 |
| tracking through R_on(v) | 0.02 | 0.04 | 0.01 |
| settling, off-current, memory | below 0.01 | below 0.01 | below 0.01 |

The comparator's memory is not measured by the model's block runs. Its own row holds it below
1/8 LSB at every corner (0.012 mV at most), and the model then leaves it out. The model's codes
equal the transistors' on the eight DC inputs at tt (agree). `make linearity` and `make sweep`
give longer records; their results are in the model's linearity and sweep pages in doc/.

![model spectrum](model_spectrum.png)

![model linearity](model_linearity.png)

## Area

| part | area | how |
|---|---|---|
| preamp | 3406 um2 | drawn (signoff/comparator.toml) |
| latch | 2000 um2 | drawn |
| control logic | 6732 um2 | placed and routed by `make flow` (82.05 x 82.05 um die, 230 cells) |
| DAC arrays | about 19000 um2 | estimate: 1024 units of 3.4 x 3.4 um at a 4.3 um pitch |
| switches, drivers, VREF decoupling, bias, eqgen | about 5000 um2 | estimate from device and capacitor areas |
| total | about 0.036 mm2, 0.04 mm2 with wiring | estimate |

Only the comparator is drawn. The plan's total of 0.035 mm2 is slightly exceeded, mostly because
the drawn comparator (0.0054 mm2) is larger than its 0.002 mm2 budget.

## The preamplifier and its 65 nm form

The preamp is the fully differential amplifier of "Automated Placement Generation for Matching
Devices in Analog Circuits" (Journal of Semiconductor Technology and Science, vol. 25, no. 1,
2025), carried to SKY130. We changed it as follows:

- **Polarity.** The published amplifier has an NMOS pair. Monotonic switching pulls the
  comparator's input common mode from 0.6 V down to about 0.03 V, so ours has a pfet_01v8_lvt
  pair with its bulk at VDDA, a PMOS tail mirror and NMOS mirror loads.
- **Lengths.** 400 nm throughout in the published form. Ours: the pair 1 um, the tail and loads
  1 um, the bleed sinks 3 um. The pair's gate area (90 um2 a device) sets the offset. Its length
  is short because the gate capacitance that the top plates see changes as a pair device turns
  off, which bends the converter's transfer.
- **Finger widths.** 500 nm in the published form. Ours: 9 um on the pair (10 fingers), 4 um on
  the tail units, 5 um on the loads and 2 um on the sinks, so that the ABBA and mirror rows stay
  short.
- **Supply.** 1.7-1.9 V for the 65 nm part's 1 V class.
- **Gain and bandwidth.** The loads are crossed (a diode and a 0.85 copy each side) and bleed
  sinks take 0.9 of the pair current, which gives a gain above 10 at every corner over common mode
  0-0.65 V within 40 uA. The bandwidth is far lower than the published one: the preamp drives the
  latch open loop and integrates between equalisations, and the latch sees its gain at the clock
  edge. It has no feedback loop, so no phase margin applies.

| figure | published, 65 nm (its Table 3, schematic) | ours, tt, extracted |
|---|---|---|
| gain | 32.81 dB | 32.3 dB (41.1 V/V) at 0.6 V common mode; 31.9 V/V (30.1 dB) least over 0-0.65 V |
| unity-gain frequency | 473.6 MHz | 131 MHz at 0.6 V (gain over 2 pi tau, tau 49.9 ns) |
| phase margin | 60.1 degrees | none applies (open loop, one dominant pole) |
| gain at the latch clock edge | | 13.5 (10.15 at ss) |
| supply current | | 35.8 uA |
| area | 192.6 um2 after placement | 3406 um2 drawn, with the bleed sinks, equalisation switch and power-down |

Our figures are from preamp_ac in the same CI run (gain and time constant at each common mode, on
the extracted preamp with its bias).

![comparator layout](comparator_layout.png)
