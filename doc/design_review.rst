Design review record
====================

The plan was reviewed before any circuit, and the first converter and the changed front end were
reviewed again. Each finding keeps its ID. For each we give the failing case, its severity, the fix
(or the reason for none) and the bench, test or run that covers it. Figures are schematic unless
named extracted, from ``signoff sim signoff/zanrailsar.toml BENCH --corner C`` runs of 2026-12-25.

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
     - Cp/Cs budget of 4 %, pair near 90 um2, Cs 512 units of 3.4 um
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
     - The model applies (Cs + Cp)/Cs
     - waits for the model (signoff/pending: model, agree)
   * - R8
     - Offset changes with common mode along the conversion
     - moderate
     - The model takes the offset at each decision's common mode
     - offset prints 0 V and 0.6 V; the model waits (signoff/pending)
   * - R9
     - Offset search might redraw mismatch
     - moderate
     - signoff keeps a sample's mismatch across alterparam and reset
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
     - power at tt; the SNDR waits for the model
