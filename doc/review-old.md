# zanrailsar: review table

For each finding of the plan's design review (R1-R15, "Design review of the plan") and each case of
the plan's second review, the bench, run or test that shows it answered, with its figure, or the
part it waits for. Figures are schematic, from `signoff sim signoff/zanrailsar.toml BENCH --corner C`
runs of 2026-12-25 unless named otherwise.

## Design review of the plan

| ID | finding | answered by | figure | status |
|---|---|---|---|---|
| R1 | sampling switch off mid-range at ss | tgate of lvt devices; tgate_ron at ss prints Ron(v) over 0-1.2 V; tgate_leak at ff prints the hold droop current | Ron 28-109 ohm over 0-1.2 V at ss (was tens of kohm for 1.8 V devices); off-current 1.9 nA at ff | switch conducts: answered. Tau spread 0.99 ns at ss against 0.4 ns: open (switch_tau_spread in signoff/pending) |
| R2 | preamp tail has no room with a 1.8 V PMOS pair | pfet_01v8_lvt pair with bulk at VDDA; preamp_ac sweeps input common mode 0-0.65 V at tt, ss and ff | gain at 0 V / 0.6 V: tt 5.7 / 7.0, ss 6.9 / 6.9, ff 1.6 / 7.4 (preamp_ac) | tail room answered; gain >= 10 open (preamp_gain in signoff/pending) |
| R3 | offset budget fights the top-plate parasitic | pair 90 um2 a device (1.6 mV planned); Cs 512 units of 3.4 um | Cp 11 units (0.25 pF, 2.1% of Cs), from the MSB step (587 mV for 256 units) of a development run of the converter at tt, +0.3 V input, whose deck is not kept; offset sigma 2.44 mV over 30 samples at tt (offset; limit 2 mV, open) | answered |
| R4 | -0.5 dBFS clips when Cp/Cs is large | Cp/Cs 2.1%; and B4 tracks the input (second review, case 2), full scale about VREF | dc8 codes at +-1.18 V: 7 and 1016 at tt, 11 and 1012 at ss, 2 and 1021 at ff (ideal 8 and 1015): no clipping | answered on transistors; the model's SNDR waits for the model |
| R5 | low-end common mode misstated | offset bench at common mode 0 V; comparator bench at 0 V and 0.6 V, worse taken | t_dec_ns 1.94 ns (comparator, worse of 0 V and 0.6 V, the four decisions 1.93-1.94 ns) at ss | answered |
| R6 | function rows passed a dead converter | dc8.py's tue_lsb from the ideal line; wake.py prints only when the steady code is within 24 LSB of ideal; tests: constant and reversed code sets give tue_lsb > 400 and > 900, a steady mid-scale code gives no wake time (`make unit`) | tests pass; dc8 tue_lsb 1.5 tt, 3.0 ss, 6.0 ff | answered |
| R7 | agreement row needs the gain error modelled | waits for the model and the agree bench | - | not built (model, agree in signoff/pending) |
| R8 | offset changes with common mode along a fixed path | waits for the model; preamp_ac prints gain at each common mode, from which the path's offset will be read | - | not built (model) |
| R9 | offset search may redraw mismatch | offset bench: alterparam and reset, no seed of its own; the 30 samples print different figures | 30 samples at tt, -5.09 to +6.62 mV, sigma 2.44 mV | answered |
| R10 | power-down DAC state drove plates beyond the rails | logic keeps the track state in reset (D = 0, SAMPLE low); powerdown drops EN in mid-conversion and prints the top plates' extremes | ff: top plates between 0.008 V and 1.067 V after EN falls, none beyond the rails; VDDA 0.015 uA (the `signoff run` of CI, 2026-12-25) | answered |
| R11 | start-up fights the power-down clamps | bias start-up through a series device on EN | bias supply with EN low (bias_start i_off_na): 0.016 nA tt, 0.21 nA ff | answered |
| R12 | start-up bench never met the zero-current state | bias_start and wake start from EN low, reached in the transient, with a real EN edge | bias settles in 60 ns tt, 76 ns ss, 49 ns ff | answered |
| R13 | wake cycles shorter than the bias budget | WAKE_CYCLES = 8 in the logic; the bias settles well before the MSB decision | first DRDY 1.219 us after EN (wake, tt, ss and ff); the schedule puts the hold ten cycles before it (about 594 ns after EN) and the MSB decision half a cycle later (about 625 ns), against the bias's 76 ns at ss (bias_start) | answered |
| R14 | DAC and preamp settling overfilled the half-cycle | dac_settle at ss; preamp_ac tau at ss | DAC 12.7 ns to 1/8 LSB at ss; preamp tau 6.1 ns at ss against 2.5 ns | DAC answered; preamp tau open (preamp_tau in signoff/pending) |
| R15 | SNDR and power budgets did not add up | power bench at tt, logic as cell transistors | 101.1 uW at tt (VDDA 74.6, VDDD 17.7, reference 8.8 uW) against 250 uW and the plan's 194 uW | power answered; the SNDR budget waits for the model |

## Second review of the plan

Cases found by reading the plan and the specification; each was simulated here at one block and one
corner first.

| case | what it claims | run | figure | outcome |
|---|---|---|---|---|
| 1 | hot leakage of the sampling switch moves the held top plate late in each conversion, and only on the side whose input is high: a distortion no row saw | tgate_leak at ff, off-current against input and plate voltage | 17.8 nA with the switch NMOS at L = 0.15 um (held: above the 5 nA that 1/8 LSB of droop in 700 ns allows); 1.9 nA with L = 0.25 um | held; fixed in the switch, kept as the project row switch_leakage (ff, at most 5 nA); the model, not built yet, must apply the off-current between decisions with the input moving (model in signoff/pending) |
| 2 | full scale VREF * Cs / (Cs + Cp) clips inside +-1.2 V | the converter's MSB step gives Cp; dc8 with inputs at +-1.18 V | Cp 11 units: plain full scale 1.175 V; with B4 tracking the input, about 1.21 V; dc8 tt codes 7 and 1016 at -1.18 and +1.18 V (ideal 8 and 1015) | held; fixed in the DAC drivers (B4 tracks the input while sampling); the dc8 inputs at +-1.18 V keep it in the function rows |
