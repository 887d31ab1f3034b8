# zanrailsar: datasheet

zanrailsar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro in SKY130 (sky130A) for PMIC
telemetry. It converts continuously while EN is high and sleeps while EN is low, when its three
supplies together draw under 1 uA with CLK still running. Its main figure is wake-up: the bias
starts while the first sample is tracked, so the first right code comes about 1.22 us after EN
rises.

The converter samples on its top plates through bootstrapped switches onto two binary-weighted
MIM arrays (512 units of 3.4 x 3.4 um a side) with monotonic switching. A preamplifier, whose
outputs are equalised after each DAC step, drives a StrongARM latch. A beta-multiplier bias with
start-up and power-down feeds the preamp. The conversion control is SystemVerilog synthesised to
sky130_fd_sc_hd, its clock gated by EN with the kit's integrated clock gate.

## Pins

| pin | kind | side | description |
|---|---|---|---|
| VINP, VINN | input | west | 0 to 1.2 V each about a 0.6 V common mode; full scale +-1.2 V differential |
| VREF | input | west | 1.2 V reference, from a source of 50 ohm or less; 24 pF of decoupling is on chip |
| VDDA | supply | north | analog, 1.7-1.9 V |
| VSS | ground | north and east | the one ground and substrate tie |
| VDDD | supply | east | logic, 1.7-1.9 V |
| CLK | input | east | 16 MHz, VDDD levels, duty cycle 45-55 % |
| EN | input | east | 1: convert at CLK/16; 0: power-down and reset (asynchronous) |
| DOUT[9:0] | output | east | offset binary, 512 at 0 V; full scale about +-1.22 V (the gain error below) |
| DRDY | output | east | high for one CLK cycle with each new DOUT |

The outline is a floorplan estimate, since only the comparator is drawn: about 200 x 200 um, the
two DAC arrays and their switches along the west edge beside the analog inputs, the comparator
and bias in the middle, and the control logic (82 x 82 um as placed by `make flow`) in the
north-east corner beside the digital pins. The analog inputs and VREF enter on the side away from
the logic.

## Operating conditions

| condition | range |
|---|---|
| VDDA, VDDD | 1.7 to 1.9 V |
| temperature | -40 to 105 C |
| VREF | 1.2 V |
| CLK | 16 MHz (62.5 ns), 1 MS/s; duty cycle 45-55 % |
| VINP, VINN | 0 to 1.2 V, from 50 ohm a side |

The corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistors and capacitors high) and ff
(1.9 V, 105 C, resistors and capacitors low).

## Absolute maximum ratings

Every device of the macro is a 1.8 V device, rated for 1.95 V between any two terminals but the
bulk. The ratings below keep every device within that.

| parameter | rating | run |
|---|---|---|
| VDDA, VDDD | 1.95 V | the kit's rating of its 1.8 V devices |
| VINP, VINN above VSS | VDDA | the switch's PMOS n-wells are on VDDA |
| VINP, VINN below VSS | 0 V at ff (1.9 V, 105 C); -0.10 V at tt | `signoff sim signoff/zanrailsar.toml tgate_stress --corner C --at dc_in=V` (switch_stress_dc_v), ff at 0, -0.02 and -0.05 V (1.952, 1.972, 2.002 V), tt at -0.05 and -0.10 V (1.899, 1.949 V), 2026-12-26 |
| VREF | 1.2 V; no other value was simulated | the stress bench at 1.2 V |

At ff an input at VSS already puts 1.952 V on the sampling switch, so the inputs have no margin
below VSS at the fast corner. A driver that can undershoot must be clamped at VSS. Within the
operating conditions, the stress bench holds every device of the switches, drivers, arrays and
comparator to 1.95 V and every junction to 0.3 V forward over whole conversions (rows
device_stress_v and junction_forward_v in the results).

## Power sequencing

- Hold EN low while the supplies ramp. EN low resets every register asynchronously, gates the
  logic's clock and holds the bias, the preamp and the drivers off.
- VDDA and VDDD can come up in either order. Apply VREF and the inputs with VDDA or after it, or
  keep them below 0.3 V until VDDA is up: the switch's PMOS n-wells and the drivers' gates are on
  VDDA. This follows from the netlist; no ramp was simulated.
- Raise EN once VDDA, VDDD and VREF are within their ranges and CLK runs. The first code comes
  20 CLK rising edges later.
- CLK can keep running in power-down. The clock gate holds every register's clock low, and the
  macro then draws less than 1 uA from VDDA, VDDD and VREF together at ff and 105 C (row
  powerdown_total_ua in the results).

## Timing

A conversion takes 16 CLK cycles. SAMPLE is high in cycles 0 to 4 (312.5 ns of tracking) and
falls at the start of cycle 5, which is the sampling instant. Cycles 5 to 14 take the ten
decisions, MSB first. Each decision's DAC step starts at a rising CLK edge, the preamp outputs
are equalised until 9.7 ns after it at tt (13.2 ns at ss, 7.9 ns at ff; comparator bench,
2026-12-26), and the latch is clocked in the low half of the
cycle. The rising CLK edge that ends cycle 14 loads DOUT and raises DRDY for one cycle, 10 cycles
(625 ns) after the sampling instant; the bottom plates return to VREF in cycle 15, one cycle
before tracking.

```
edge      0     1         5     6        15    16    17        31    32
CLK     _/~~\__/~~\_ ... _/~~\__/~~\_ ... _/~~\__/~~\__/~~\_ ... _/~~\__/~~\_
SAMPLE  _/~~~~~~~~~~ ... ~~\__________ ... ______/~~~~~~~~~~ ... ____________
DRDY    ____________ ... _____________ ... /~~~~~\_________ ... /~~~~~\_____
DOUT    == code n-1 ==== ... ========== ... X=== code n ===== ... X== code n+1
                                            |td|
```

| parameter | min | max | unit | run |
|---|---|---|---|---|
| DOUT, DRDY change after the CLK rising edge (td) | 0.79 | 3.08 | ns | `make flow` then `make output-timing`: the kit's ss and ff views at -40 C, 1.60 and 1.95 V, 2026-12-26 |
| DOUT valid before the next rising edge, while DRDY is high | 59.4 | | ns | the same |
| DOUT held after the rising edge that ends the next conversion | 0.79 | | ns | the same |

Capture DOUT on the rising CLK edge at which DRDY is high: DOUT has then been stable for a whole
cycle and stays for fifteen more. The delays include the clock gate, the clock tree and 20 fF on
each output.

| event | CLK rising edges after EN rises |
|---|---|
| reset released (two-flop synchroniser) | 2 |
| first track | WAKE_CYCLES + 1 = 9 cycles |
| first DRDY | 2 + WAKE_CYCLES + 10 = 20 |
| later DRDY | every 16 |

EN low resets the logic at once: SAMPLE low, every bottom plate at VREF, the preamp tail and the
bias off. An EN edge at any CLK phase gives no runt clock pulse, and the reset is released on the
second CLK edge after it (clock_gate bench, logic as extracted cells, tt; rows clock_gate_runt,
clock_gate_closed and clock_gate_release). The logic's testbench (tb/) checks the conversion
timing on the RTL.

![wake waveform](wake.png)

## Input and reference loading

Each input drives its top plate and the B4 group while tracking. The charge it supplies per
conversion follows the change of the input since the last sample, and the track opens with a kick
from the plates' return. From the input_load bench (the converter with 50 ohm sources,
`signoff sim signoff/zanrailsar.toml input_load --corner C`, 2026-12-26, no mismatch):

- At a steady input (+1.19 V differential, conversion 2 of the bench), each input supplies
  0.60 pC a conversion at tt (0.67 pC at ss, 0.55 pC at ff).
- After a full-scale step (-1.19 V to +1.19 V and back, conversions 3 and 4), each input
  supplies 15.3 pC at tt (17.9 pC at ss, 13.0 pC at ff), the charge of Cs and Cp over the step.
- The kick at track start, on the input pin behind 50 ohm, is at most 113 mV at tt (98 mV at ss,
  122 mV at ff) after a full-scale step, with a peak current of 2.3 mA (2.0 mA at ss, 2.4 mA at
  ff). At a steady input it is 7 mV (5 mV at ss, 10 mV at ff). A driver must settle it within
  the 312.5 ns track.
- VREF supplies 6.3 uA on average at tt (7.3 uA at ss, 5.4 uA at ff), with peaks of 1.1 mA at
  the MSB step at every corner.

VREF's peak current comes from the on-chip 24 pF and the source's 50 ohm. Do not add decoupling on VREF between about
130 pF and 5.6 nF: in that band the decoupling and the 50 ohm recover too slowly after the MSB step
and leave more than 1/8 LSB on the comparator at the next decision. The band is an estimate
(design review, R23); only the on-chip 24 pF alone was simulated (dac_settle).

## Results

The tables are written by `make tables` from the `signoff run` of `.ci/run` on a fresh clone:
every figure is the run's, with the worst value at each corner that the row judges.
"Extracted" marks benches that simulate the preamp and the latch extracted from their layout,
with every other block as its schematic; "model" marks the behavioural model with parameters from
block runs of the same netlists at the same corner and mismatch sample. Rows under the
specification's names come first, then the project's own rows.

<!-- generated by doc/tables.py from the signoff run's spec/values.csv: do not edit -->
<!-- end of generated tables -->

@@DS_RESULTS_NOTES@@

## The model

The model (`model/sar_model.py`) converts a coherent record of 4096 samples at bin 2007
(490.0 kHz) at -0.5 dBFS. Its parameters come from block runs at each corner and mismatch sample
(`benches/model_params.py`): each group's capacitance as drawn, the top plates' parasitic against
both plate voltages, the switch's on-resistance, hold pedestal and off-current against input, each
group's settling at the decision, the comparator's trip point at four common modes, and its
noise. The comparator's noise is an estimate from `.noise` (ngspice's devices are silent in a
transient). Each term's share of the error is printed beside the SNDR.

<!-- generated by doc/tables.py from the model's runs: do not edit -->
<!-- end of generated model tables -->

The comparator's memory is not measured by the model's block runs. Its own row holds it below
1/8 LSB at every corner, and the model then leaves it out. The model takes its sampling instant
from a DC hold step, which misses a moving input (design review, R30): on a fast sine it reads a
higher SNDR than the transistors, by up to 2.4 dB at ff in the review's runs. `make linearity`
and `make sweep` give longer records; their results are in the model's linearity and sweep pages
in doc/.

![model spectrum](model_spectrum.png)

![model linearity](model_linearity.png)

## Area

Only the comparator is drawn. In the CI run of `signoff run signoff/comparator.toml`
(@@CIDATE@@) the preamp is drawn in @@PREAMP_AREA@@ um2 and the latch in @@LATCH_AREA@@ um2. The control
logic is placed and routed by `make flow` on an 82.05 x 82.05 um die (6732 um2). The rest is
estimated from device and capacitor areas: the two DAC arrays about 19000 um2 (1024 units of
3.4 x 3.4 um at a 4.3 um pitch), and the switches, drivers, VREF decoupling, bias and eqgen about
6000 um2. The macro then takes about 0.037 mm2, 0.04 mm2 with wiring, slightly above the plan's
0.035 mm2, mostly because the drawn comparator is larger than its 0.002 mm2 budget.

## The preamplifier and its 65 nm form

The preamp is the fully differential amplifier of "Automated Placement Generation for Matching
Devices in Analog Circuits" (Journal of Semiconductor Technology and Science, vol. 25, no. 1,
2025), carried to SKY130. We changed it as follows:

- **Polarity.** The published amplifier has an NMOS pair. Monotonic switching pulls the
  comparator's input common mode from 0.6 V down to about 0.03 V, so ours has a pfet_01v8_lvt
  pair with its bulk at VDDA, a PMOS tail mirror and NMOS mirror loads.
- **Lengths.** 400 nm throughout in the published form. Ours: the pair and the tail 1 um, the
  loads 0.5 um, the bleed sinks 3 um. The pair's gate area (120 um2 a device) sets the offset.
  Its length is short because the gate capacitance that the top plates see changes as a pair
  device turns off, which bends the converter's transfer.
- **Finger widths.** 500 nm in the published form. Ours: 12 um on the pair (10 fingers), 4 um on
  the tail units, 2.5 um on the loads and 4 um on the sinks, so that the ABBA and mirror rows
  stay short.
- **Supply.** 1.7-1.9 V for the 65 nm part's 1 V class.
- **Gain and bandwidth.** The loads are crossed (a diode and a 0.85 copy each side) and bleed
  sinks take 0.9 of the pair current, which gives a gain above 10 at every corner over common mode
  0-0.65 V within 40 uA. The bandwidth is far lower than the published one: the preamp drives the
  latch open loop and integrates between equalisations, and the latch sees its gain at the clock
  edge. It has no feedback loop, so no phase margin applies.

| figure | published, 65 nm (its Table 3, schematic) | ours |
|---|---|---|
| gain | 32.81 dB | row preamp_gain in the results (least over common mode 0-0.65 V) |
| unity-gain frequency | 473.6 MHz | gain over 2 pi times the time constant of row preamp_tau |
| phase margin | 60.1 degrees | none applies (open loop, one dominant pole) |
| gain at the latch clock edge | | row preamp_gain_lclk |
| supply current | | row preamp_current |
| area | 192.6 um2 after placement | as drawn in the Area section, with the bleed sinks, equalisation switch and power-down |

Our figures are those of preamp_ac in the results (gain and time constant at each common mode,
on the extracted preamp with its bias).

![comparator layout](comparator_layout.png)
