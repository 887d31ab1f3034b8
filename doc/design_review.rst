Design review record
====================

The plan was reviewed before any circuit, and the first converter and the changed front end were
reviewed again. Each finding keeps its ID. For each we give the failing case, its severity, the fix
(or the reason for none) and the bench, test or run that covers it. Figures are schematic unless
named extracted, from ``signoff sim signoff/zanrailsar.toml BENCH --corner C`` runs of 2026-12-25;
the extracted figures come from the ``signoff run`` of ``.ci/run`` on a fresh clone that day,
and those given after the repairs of R25 and R26 from ``signoff sim`` runs of 2026-12-26.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sampling switch off mid-range at ss with 1.8 V devices (Ron of tens of kohm)
     - serious
     - Bootstrapped switch (now); lvt devices in the first cut
     - tgate_ron at ss (switch_tau_spread)
   * - R2
     - Preamp tail without headroom with a 1.8 V PMOS pair at -40 C
     - serious
     - pfet_01v8_lvt pair, bulk at VDDA
     - preamp_ac over common mode 0-0.65 V at tt, ss, ff (preamp_gain)
   * - R3
     - Offset budget against the top-plate parasitic
     - serious
     - Cp/Cs budget of 4 %, pair near 90 um2 (now 120 um2, R26), Cs 512 units of 3.4 um
     - offset (offset_sigma, 30 samples); dac_settle prints the steps
   * - R4
     - -0.5 dBFS clips when Cp/Cs is large
     - moderate
     - Same budget; B4 tracks the input (second review, case 2)
     - dc8 inputs at +-1.18 V (function_tt, function)
   * - R5
     - Low-end common mode misstated
     - moderate
     - Offset at 0 V; decision time the worse of 0 V and 0.6 V
     - offset, comparator
   * - R6
     - Function rows passed a dead converter
     - serious
     - tue_lsb from the ideal line; wake prints only a right steady code
     - tests/test_dc8.py, tests/test_wake.py
   * - R7
     - Agreement row needs the gain error modelled
     - moderate
     - The model reads each group and the top plates' parasitic from the netlist under test, the
       parasitic against both plate voltages (design notes, the model)
     - agree at tt (model_agreement: 0 LSB on the dc8 inputs)
   * - R8
     - Offset changes with common mode along the conversion
     - moderate
     - The model takes the offset at each decision's common mode
     - model (the trip point at 0, 0.2, 0.4 and 0.65 V for every sample; sndr)
   * - R9
     - Offset search might redraw mismatch
     - moderate
     - The offset bench alters plain sources between trials and never reloads the circuit, so a
       sample's mismatch stays (it gave the same trip points as the earlier bench with
       alterparam and reset, within 0.03 mV, on six samples)
     - offset, 30 samples with different figures
   * - R10
     - Power-down DAC state drove plates beyond the rails
     - serious
     - Reset keeps the track state (bottom plates at VREF, SAMPLE low)
     - powerdown prints the top plates' extremes
   * - R11
     - Start-up fights the power-down clamps
     - serious
     - Start-up through a series device on EN
     - bias_start (i_off_na); planted fault bias_startup_gate
   * - R12
     - Start-up bench never met the zero-current state
     - serious
     - bias_start and wake start from EN low with a real edge
     - bias_start, wake
   * - R13
     - Wake cycles shorter than the bias budget
     - serious
     - WAKE_CYCLES = 8
     - wake (its input now 4.5 LSB from the mid-scale transition)
   * - R14
     - DAC and preamp settling overfilled the half cycle
     - serious
     - One budget from the CLK edge; equalisation (R21)
     - dac_settle at ss from the CLK edge; preamp_ac
   * - R15
     - SNDR and power budgets did not add up
     - moderate
     - Terms rebalanced
     - power at tt; model at tt, ss and ff, 10 samples each (sndr), with each term's share

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Hot leakage of the sampling switch moves the held plate of the side whose input is high,
       late in each conversion: a distortion no row saw (17.8 nA at ff with the NMOS at
       L = 0.15 um, against 5 nA)
     - serious
     - Switch NMOS at L = 0.25 um, now bootstrapped: 1.46 nA at ff
     - tgate_leak at ff (switch_leakage); the model applies the off-current against input and
       plate between decisions, the input moving (model, sndr)
   * - 2
     - Full scale VREF Cs / (Cs + Cp) clips inside +-1.2 V (1.175 V with Cp of 11 units)
     - serious
     - B4 tracks the input while sampling: about 1.21 V
     - dc8 inputs at +-1.18 V (function_tt, function)

Review of the first converter
-----------------------------

R16 to R20 were simulated on the first converter's netlists and benches. R21 to R23 were found by
reading the plan as those repairs change it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Comparator memory: a decision right after a 600 mV opposite one moves its trip point by
       +-2.69 mV at ss, since the preamp has not recovered from saturation (tau 6.1 ns)
     - serious
     - Equalisation of the preamp outputs from the plates' CLK edge to about 12 ns later (R21):
       extracted 0.0087 mV at tt, 0.0033 mV at ss, 0.0089 mV at ff with the comparator as
       repaired for R25 and R26
     - comparator_memory at tt, ss, ff (project row comparator_memory, at most 0.29 mV)
   * - R17
     - Signal-dependent injection and Ron of the plain switch: HD3 -63.9 dBc at ss from the held
       transfer, against -67 dBc for all sampling distortion
     - serious
     - Bootstrapped NMOS switch with constant Vgs: sampling_hd3_dbc -125.5 dBc at tt, -118.4 dBc
       at ss, -81.6 dBc at ff; tau spread 0.127 ns at ss
     - hold_step at tt, ss, ff (sampling_hd3_dbc); tgate_ron (switch_tau_spread)
   * - R18
     - Preamp gain at input common mode 0 V: 5.7 at tt, 1.6 at ff, so the latch's offset reaches
       the input divided by 1.6 in decisions 5 to 10
     - moderate
     - A bleed into each output takes nine tenths of the pair current, so the loads' Vgs stays
       low; with the pair now 120/1 um lvt, the least gain extracted is 30.8 at tt, 34.3 at ss,
       17.5 at ff. The time constant is 43.4 ns at ss (preamp_tau unmet, four attempts recorded)
     - preamp_ac at tt, ss, ff (preamp_gain)
   * - R19
     - Both latch x nodes rise to 0.48-0.62 V at ff before they split, near the SR inverters'
       threshold
     - moderate
     - Long weak NMOS in the set-reset inverters lift their threshold above the common level:
       both hold inputs are never pulled more than 0.079 V below VDDA at once (tt, ss, ff);
       extracted 0.051, 0.065 and 0.042 V
     - comparator at tt, ss, ff (project row latch_set_reset_exclusive)
   * - R20
     - VREF had no decoupling: held bottom plates dipped to 0.24 V for 3 ns at the MSB step; B4
       floated to 2.1 V for 0.13 ns at track start
     - minor
     - 24 pF of MOS decoupling on VREF; make-before-break handover of B4 from delayed copies of
       SAMPLE: VREF above 1.141 V and B4 within -0.001 V to 1.200 V at ss
     - dac_settle at ss from the CLK edge (dac_settling; prints vref_min_v, b4_max_v, b4_min_v)
   * - R21
     - A memory fix by current costs 48 uA (budget 40 uA); equalising until shortly before LCLK
       leaves the latch a gain of 1.5-2.8 and breaks the offset row
     - serious
     - Equalisation from the CLK edge that steps the plates to about 12 ns later (eqgen), and the
       preamp's gain at the LCLK edge printed: extracted 18.5 at tt, 15.0 at ss and 15.2 at ff
       after the repairs of R25 (project row preamp_gain_lclk, at least 10)
     - preamp_ac (gain_lclk); comparator, offset and comparator_memory with the converter's
       equalisation timing
   * - R22
     - A bootstrapped gate over a plate that is elsewhere: 2.4-3.0 V across the oxide at track
       start, against 1.95 V
     - serious
     - Plates return a cycle before tracking; each track starts on a small plain transmission
       gate, then boosts; cb held at VSS until the boosted gate is up: at most 1.89 V at tt,
       1.93 V at ss, 1.94 V at ff over every device pair on the tone and on a 1.2 V DC input
     - tgate_stress at tt, ss, ff (project row switch_stress_v)
   * - R23
     - A band of VREF decoupling sizes (about 130 pF to 5.6 nF) leaves more than 1/8 LSB on the
       comparator 25 ns after the MSB step
     - moderate
     - 24 pF in all, a 1.2 ns pole with the 50 ohm; counted in dac_settle
     - dac_settle at ss
   * - Benches
     - power and powerdown scaled VDDA current by the clock's amplitude; the wake input gave the
       MSB 350 mV of overdrive; dac_settle was timed from an ideal D edge
     - moderate
     - Each supply's own voltage; wake input 4.5 LSB above mid-scale; dac_settle from the CLK
       edge through kit flip-flops
     - power, powerdown, wake, dac_settle

Review of the built converter
-----------------------------

R24 to R30 came from a reading of the landed netlists with acceptance runs of the whole converter
on inputs that its benches did not use. Figures after a fix are from ``signoff sim`` runs of
2026-12-26 at the named corner, schematic unless named extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Each DAC step dragged the held groups and the top plate past the rails: near mid-scale the
       top plate reached -0.39 V at tt, -0.44 V at ss and -0.33 V at ff, and the switch's off
       plain-gate PMOS saw 2.23 V gate to drain at ff
     - serious
     - B8 ... B5 ramp their output gates through res_high_po (NMOS gate 57-113 kohm, PMOS gate
       8-11 kohm, never on together) and every driver holds its plate with lvt PMOS three times
       the old width, B8's NMOS 24 um; the drivers' small nodes are loaded against kicks. Top
       plates at least -0.030 V at tt, -0.033 V at ss, -0.023 V at ff; the drivers' worst 1.84,
       1.75 and 1.94 V
     - stress at tt, ss, ff (project row device_stress_v, at most 1.95 V)
   * - R25
     - preamp_gain_lclk 9.41 at ss 105 C 1.7 V on the extracted preamp, since the preamp
       integrates only from the RC-timed end of EQ to the CLK fall
     - moderate
     - EQ delay resistor 90 um in place of 110 um (EQ ends 13.2 ns after the CLK edge at ss),
       inner spines on the preamp outputs (50.5 fF of wiring each against 77 fF), loads
       5/0.5 um: preamp_gain_lclk 15.3 at ss 105 C 1.7 V and 22.6 at ff -40 C 1.7 V, extracted,
       with the comparator as it stands after the stress repairs.
       The timing asks for a CLK duty cycle of 45-55 %
     - preamp_ac at tt, ss, ff (preamp_gain_lclk); the crossings recorded in the design notes
   * - R26
     - offset_sigma 1.82 mV on seeds 1-30 but 2.10 mV on seeds 31-60 (extracted, tt)
     - moderate
     - Pair 120/1 um, a third more area: 1.35 mV on 100 samples at first. After the stress
       repairs of the latch and eqgen, 1.70 mV on 100 samples (95 % interval 1.46-1.93 mV) and
       1.76 mV on seeds 1-30 and on 31-60. The model's least SNDR at ff fell to 58.57 dB, so the
       59 dB stretch row is missed (pending)
     - offset (offset_sigma, 30 samples); ``make offset-record`` (100 samples, doc/offset-record.md)
   * - R27
     - With EN low and CLK running, VDDD drew 22.3 uA at ff: the registers' clocks toggled
     - moderate
     - The kit's clock gate sky130_fd_sc_hd__dlclkp_4 on EN before every register: VDDD 0.42 uA
       and all three supplies 0.44 uA in power-down at ff with CLK running; no runt pulse and the
       reset released on the second edge at four EN phases each way
     - powerdown at ff (project row powerdown_total_ua, at most 1 uA); clock_gate at tt, ss, ff
       (clock_gate_runt, clock_gate_closed, clock_gate_release)
   * - R28
     - No margin below VSS at the inputs: a -0.05 V input put 2.01 V on the plain gate at ff
     - moderate
     - Absolute input limits in the datasheet from tgate_stress with its DC side swept below
       VSS: 0 V at ff (1.952 V on the switch at 0 V), -0.10 V at tt (1.949 V)
     - tgate_stress with ``--at dc_in`` (switch_stress_dc_v); datasheet, absolute maximum ratings
   * - R29
     - Junctions forward-biased by 0.5-0.9 V in normal operation: the boost delay's first node
       below VSS at every hold, the bootstrap bottom plate below VSS and its n-well below VDDA
       with an input near 0 V, small groups above VREF after a code near full scale
     - serious
     - Boost delay as current-starved inverters on MIM loads; the bottom plate tied to VSS from
       the hold edge; a 1.25 pF boost capacitor and an hvt pull-up on x, so that ct stays at VDDA;
       the switch's small nodes held by MIM capacitors against SAMPLE's edge and its hold edge
       slowed; the drivers as for R24. In the stress bench the switch reads at most 0.20 V
       forward at tt, 0.18 V at ss and 0.25 V at ff, and 1.86, 1.89 and 1.94 V across a device
     - stress at tt, ss, ff (project row junction_forward_v, at most 0.3 V), with the planted
       fault drv_pmos_width (B6's PMOS at its old width); tgate_stress prints switch_junction_v
   * - R30
     - The model's sampling instant misses a moving input: on a 484 kHz sine at tt, 54 of 64
       codes differ from the model's by up to 2 LSB, and at ff the transistors read 58.6 dB
       against the model's 61.0 dB
     - moderate
     - Open. The model is to take its sampling instant from a block run on a moving input, with
       an agreement figure on a sine at tt and ff; it comes with the offset calibration
     - not yet covered; the SNDR rows stand on the model as it is
