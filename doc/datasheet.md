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

The wake waveform: `make figures` from `signoff sim signoff/zanrailsar.toml wake --corner tt`
(2026-12-26), transistors with the comparator extracted, no mismatch.

## Input and reference loading

Each input drives its top plate and the B4 group while tracking. The charge it supplies per
conversion follows the change of the input since the last sample, and the track opens with a kick
from the plates' return. From the input_load bench (the converter with 50 ohm sources,
`signoff sim signoff/zanrailsar.toml input_load --corner C`, 2026-12-26, no mismatch):

- At a steady input (+1.19 V differential, conversion 2 of the bench), each input supplies
  0.75 pC a conversion at tt (0.88 pC at ss, 0.69 pC at ff).
- After a full-scale step (-1.19 V to +1.19 V and back, conversions 3 and 4), each input
  supplies 15.5 pC at tt (18.2 pC at ss, 13.2 pC at ff), the charge of Cs and Cp over the step.
- The kick at track start, on the input pin behind 50 ohm, is at most 122 mV at tt (106 mV at
  ss, 133 mV at ff) after a full-scale step, with a peak current of 2.4 mA (2.1 mA at ss,
  2.7 mA at ff). At a steady input it is 6 mV (5 mV at ss, 10 mV at ff). A driver must settle
  it within the 312.5 ns track.
- VREF supplies 6.6 uA on average at tt (7.6 uA at ss, 5.8 uA at ff), with peaks of 1.2-1.5 mA
  at the DAC steps.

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

From `signoff run signoff/zanrailsar.toml`, 2026-12-26; the worst value at each corner that the row judges, with mismatch where the row has samples.

| row | limit | tt | ss | ff | bench, netlist |
|---|---|---|---|---|---|
| wake_up | <= 2 us | 1.219 us | 1.219 us | 1.219 us | wake, extracted |
| decision_time | <= 20 ns |  | 5.64 ns |  | comparator, extracted |
| offset_sigma, 30 samples (sigma) | <= 2 mV | 1.757 mV |  |  | offset, extracted |
| active_power | <= 250 uW | 166.9 uW |  |  | power, extracted |
| powerdown_current | <= 5 uA |  |  | 0.02322 uA | powerdown, extracted, logic as cells |
| sndr, 10 samples | >= 56 dB | 60.45 dB | 60.9 dB | 58.57 dB | model, model |
| sndr_stretch, 10 samples | >= 59 dB (stretch) | 60.45 dB | 60.9 dB | **58.57 dB, unmet** | model, model |
| wake_up_stretch | <= 1.5 us (stretch) | 1.219 us | 1.219 us | 1.219 us | wake, extracted |
| function_tt | <= 1 LSB | 0.7099 LSB |  |  | dc8, extracted |
| function | <= 24 LSB | 3.967 LSB | 4.967 LSB | 1.5 LSB | dc8, extracted |
| bias_startup | <= 500 ns | 60.58 ns | 76.02 ns | 49.24 ns | bias_start, extracted preamp load |
| bias_stability | <= -1 dB | -6.672 dB | -6.567 dB | -6.741 dB | bias_loop, extracted preamp load |
| model_agreement | <= 1 LSB | 0 LSB |  |  | agree, model and extracted |
| logic_bench | <= 0 | 0 |  |  | logic, RTL in Icarus |
| logic_reset | <= 0 | 0 |  |  | logic, RTL in Icarus |
| flow_violations | <= 0 | 0 |  |  | flow, cells, OpenROAD |
| flow_setup_slack | >= 0 ns | 5.084 ns |  |  | flow, cells, OpenROAD |
| flow_hold_slack | >= 0 ns | 0.158 ns |  |  | flow, cells, OpenROAD |
| switch_leakage | <= 5 nA |  |  | 1.459 nA | tgate_leak, schematic |
| switch_tau_spread | <= 0.4 ns |  | 0.104 ns |  | tgate_ron, schematic |
| dac_settling | <= 28 ns |  | 11.8 ns |  | dac_settle, schematic |
| preamp_gain | >= 10 V/V | 30.84 V/V | 34.32 V/V | 17.45 V/V | preamp_ac, extracted |
| preamp_tau | <= 2.5 ns |  | **39.14 ns, unmet** |  | preamp_ac, extracted |
| preamp_current | <= 40 uA | 35.82 uA |  |  | preamp_ac, extracted |
| sampling_hd3_dbc | <= -67 dBc | -90.5 dBc | -90.99 dBc | -91.99 dBc | hold_step, schematic |
| switch_stress_v | <= 1.95 V | 1.831 V | 1.818 V | 1.936 V | tgate_stress, schematic |
| switch_track_settle | <= 312.5 ns |  | 53.26 ns |  | tgate_ron, schematic |
| switch_powerdown_current | <= 0.3 uA |  |  | 0.002938 uA | tgate_leak, schematic |
| preamp_gain_lclk | >= 10 V/V | 19.54 V/V | 16.21 V/V | 15.54 V/V | preamp_ac, extracted |
| comparator_memory | <= 0.29 mV | 0.0117 mV | 0.005558 mV | 0.01554 mV | comparator_memory, extracted |
| latch_set_reset_exclusive | <= 0.3 V | 0.05807 V | 0.1571 V | 0.04785 V | comparator, extracted |
| dnl | <= 0.5 LSB | 0.0885 LSB |  |  | model, model |
| clock_gate_runt | <= 0 | 0 | 0 | 0 | clock_gate, logic as cells |
| clock_gate_closed | <= 0 | 0 | 0 | 0 | clock_gate, logic as cells |
| clock_gate_release | <= 0 | 0 | 0 | 0 | clock_gate, logic as cells |
| powerdown_total_ua | <= 1 uA |  |  | 0.4531 uA | powerdown, extracted, logic as cells |
| device_stress_v | <= 1.95 V | 1.857 V | 1.889 V | 1.946 V | stress, extracted |
| junction_forward_v | <= 0.3 V | 0.2011 V | 0.1813 V | 0.2459 V | stress, extracted |

From `signoff run signoff/comparator.toml`, 2026-12-26; the worst value at each corner that the row judges, with mismatch where the row has samples.

| row | limit | tt | ss | ff | bench, netlist |
|---|---|---|---|---|---|
| decision_time | <= 20 ns | 4.817 ns | 5.64 ns | 4.549 ns | comparator, extracted |

<!-- end of generated tables -->

From the same run: power at tt is 110.3 uW on VDDA, 47.0 uW on VDDD and 9.5 uW from VREF. In
power-down at ff and 105 C, with CLK running, VDDA draws 0.023 uA, VDDD 0.43 uA and VREF
0.003 uA. At tt the eight inputs -1.18, -0.83, -0.47, -0.12, 0.21, 0.55, 0.9 and 1.18 V read 12,
160, 312, 460, 601, 745, 893 and 1011 (ideal 8, 157, 311, 460, 601, 746, 896, 1015). The gain
error is the top plates' parasitic against the B4 group that tracks the input: full scale is
about 1.22 V.

Two rows are open (signoff/pending). The preamp's time constant (at most 2.5 ns at ss) is out of
reach within its 40 uA after four recorded attempts; the preamp integrates between
equalisations, and the latch sees its gain at the clock edge (preamp_gain_lclk). The SNDR stretch
row of 59 dB is missed at ff; the binding 56 dB row holds.

## The model

The model (`model/sar_model.py`) converts a coherent record of 4096 samples at bin 2007
(490.0 kHz) at -0.5 dBFS. Its parameters come from block runs at each corner and mismatch sample
(`benches/model_params.py`): each group's capacitance as drawn, the top plates' parasitic against
both plate voltages, the switch's on-resistance, hold pedestal and off-current against input, each
group's settling at the decision, the comparator's trip point at four common modes, and its
noise. The comparator's noise is an estimate from `.noise` (ngspice's devices are silent in a
transient). Each term's share of the error is printed beside the SNDR.

<!-- generated by doc/tables.py from the model's runs: do not edit -->

From the model bench's runs of the same signoff run (/work/ci-check/build/signoff/zanrailsar/spec/model, 2026-12-26), 10 samples at tt, 10 samples at ss, 10 samples at ff, mismatch on.

| figure | tt | ss | ff |
|---|---|---|---|
| SNDR, least and most | 60.45-60.78 dB | 60.90-61.22 dB | 58.57-59.20 dB |
| SFDR, least | 69.7 dB | 74.9 dB | 63.6 dB |
| ENOB, least | 9.75 | 9.82 | 9.44 |
| DNL, largest (2^16-conversion ramp) | 0.12 LSB | 0.14 LSB | 0.26 LSB |
| INL, largest | 0.33 LSB | 0.22 LSB | 0.68 LSB |
| missing codes, most | 0 | 0 | 0 |
| Cs a side | 12.9-12.9 pF | 15.2-15.2 pF | 10.9-10.9 pF |
| parasitic over Cs | 2.44-2.53 % | 2.07-2.14 % | 2.98-3.09 % |
| switch on-resistance, largest | 64 ohm | 56 ohm | 74 ohm |
| group settling time constant, largest | 2.7 ns | 2.5 ns | 4.4 ns |
| comparator noise, input-referred (estimate) | 97-159 uV | 89-149 uV | 107-159 uV |
| trip point's spread over common mode | 0.02-0.17 mV | 0.00-0.27 mV | 0.02-0.53 mV |

The error terms of the sample with the least SNDR at each corner, each alone, in mV rms at the input, against the 0.675 mV of quantisation:

| term | tt (sample 2) | ss (sample 2) | ff (sample 9) |
|---|---|---|---|
| comparator input capacitance against both plates | 0.23 | 0.10 | 0.60 |
| comparator noise (estimate) | 0.15 | 0.14 | 0.14 |
| offset against common mode | -0.00 | 0.04 | 0.06 |
| unit mismatch | 0.05 | 0.05 | 0.03 |
| hold pedestal against input | 0.09 | 0.09 | 0.10 |
| kT/C | 0.03 | 0.02 | 0.02 |
| tracking through R_on(v) | -0.00 | -0.01 | 0.06 |
| settling | 0.00 | 0.00 | 0.00 |
| off-current | 0.00 | 0.00 | -0.01 |
| memory | 0.00 | 0.00 | 0.00 |

<!-- end of generated model tables -->

The comparator's memory is not measured by the model's block runs. Its own row holds it below
1/8 LSB at every corner, and the model then leaves it out. The model takes its sampling instant
from a DC hold step, which misses a moving input (design review, R30): on a fast sine it reads a
higher SNDR than the transistors, by up to 2.4 dB at ff in the review's runs. `make linearity`
and `make sweep` give longer records; their results are in the model's linearity and sweep pages
in doc/.

![model spectrum](model_spectrum.png)

![model linearity](model_linearity.png)

The spectrum and the linearity plots: `make figures` from the model's block runs at tt
(`signoff sim signoff/zanrailsar.toml model --corner tt --samples 0`, 2026-12-26), no mismatch.

## Area

Only the comparator is drawn. In the CI run of `signoff run signoff/comparator.toml`
(2026-12-26) the preamp is drawn in 3085 um2 and the latch in 2420 um2. The control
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

The drawn preamp and latch as `make layout` draws them (`make layout-png`, 2026-12-26).
