# zanrailsar: design notes

Each note says what failed, its cause and its fix. Figures name the bench and corner that made
them (`signoff sim signoff/zanrailsar.toml BENCH --corner C`, 2026-12-25); they are schematic
unless named extracted, and the notes on the front end were made before the comparator was drawn.

## Sampling switch (tgate)

- **pfet_01v8_lvt at L = 0.15 um does not simulate.** ngspice finds no model bin: the kit's
  least length for pfet_01v8_lvt is 0.35 um. The switch PMOS is drawn at 0.35 um, which costs
  gate and junction on the top plate for the same conductance.
- **Hot leakage of the switch NMOS (second review of the plan, case 1).** With the NMOS at
  L = 0.15 um, tgate_leak at ff (105 C) read 17.8 nA from a 1.2 V input into a top plate at 0 V,
  against the 5 nA that 1/8 LSB of droop in 700 ns on 12.3 pF allows (1 mV over a conversion,
  a distortion since only the side with the high input leaks). Cause: short-channel leakage of
  the lvt device with its gate at VSS. Fix: L = 0.25 um (W kept): 1.9 nA at ff; 0.35 and
  0.5 um gave no further gain (2.4 and 2.2 nA; the remainder was not split between junction and
  PMOS leakage). The project
  row switch_leakage holds it at ff.
- **On-resistance spread at ss.** A plain lvt transmission gate with W = 32/240 um read a tau
  spread of 0.29 ns at tt but 0.99 ns at ss (tgate_ron), against 0.4 ns: at -40 C and 1.7 V both
  devices are weak near 0.8 V. Widening moved the hump but not its ratio, and added Cp. Its
  held transfer also bent with the signal (review R17). Fix: a bootstrapped nfet_01v8_lvt
  20/0.25 um with a 0.6 pF MIM capacitor, charged to VDDA whenever SAMPLE is low (power-down
  included, so the first track after EN starts charged): tau spread 0.13 ns at ss, 0.14 ns at
  tt (tgate_ron).
- **Gate stress at track start (review R22).** A boosted gate that rises while the top plate is
  still at its previous sample puts up to 3 V across the oxide. Fix: the logic returns the plates
  a cycle before tracking, and each track starts on a small plain transmission gate; the boost
  follows after four long-channel inverters (about 10 ns at ff), and the plain gate is off again
  before the hold edge, so its injection never reaches the plate.
- **Boost delay far too long.** The first delay chain (L = 4/8 um, 2x2 um MOS loads) held the
  boost back 80 ns at tt, a quarter of the track (development run of tgate_stress, tt). Fix:
  L = 2/4 um and 1x1 um loads: the first track after a hold settles to 0.14 mV in 30 ns at tt and
  35 ns at ss (tgate_ron, row switch_track_settle).
- **Gate floated negative before the boost.** With only the hold-edge pull-down on g, g floated
  during the plain-gate phase and the plate's swing pulled it to -0.17 V (development run of
  tgate_stress, tt). Fix: a second pull-down (xmgh, gate bstb) holds g at VSS until the boost.
- **x followed cb below ground at the hold edge.** With a 0.42/1 um pull-up on x, x and cb fell
  to about -0.5 V after the hold edge, xmg stayed on and g sat at 0.1-0.16 V for tens of ns
  (development run of hold_step, tt, 10 ps steps). Fix: x pull-up pfet_01v8_lvt 1/0.35 um,
  kick 2/0.15 um, xmg 2 um, xmib 0.5 um: g reaches 0 V within about 0.3 ns.
- **Power-down current of the switch pair 0.334 uA at ff (share 0.3 uA).** Cause (operating
  point at ff, device currents): 169 nA a switch through xmg, a pfet_01v8 with Vsg = 0 from ct
  into g. Fix: xmg as pfet_01v8_hvt: 0.0023 uA for the pair (tgate_leak, ff).
- **A model bin that stops ngspice at ff.** nfet_01v8 with 3 um fingers at L = 0.15 um stops a
  run without ng_nomodcheck at ff, 105 C ("u0 at current temperature is not positive"); signoff
  sets ng_nomodcheck, so its run would go on with that device's mobility negative. Fix: 2 um
  fingers. No other 3 um finger of nfet_01v8 at L = 0.15 um is used in the project.
- **Stress at the kick (review R22).** tgate_stress at ff read 2.35 V, bst 2.34 V above cb.
  Cause: cb was released two fast inverters after bst rose, while g was still drawing its charge
  from ct; the capacitor took cb down with ct, to -0.45 V (waveforms of the ff run). Fix: the
  edge of bstd that releases cb is delayed about 1 ns at ff by a slow PMOS (0.42/2 um) with a MOS
  load, and the cb pull-down is 4 um, so cb stays within 0.12 V of VSS until g is up: 1.89 V at
  tt, 1.93 V at ss, 1.94 V at ff (tgate_stress). The bench's list of device pairs had cb against
  bstb, which no device joins once the pull-down moved to bstd; it now holds cb against bstd.
- **Boost delay kicked below VSS at every hold (review R29).** The first node of the delay, d1,
  went 0.55-0.59 V below VSS for about 1 ns at each hold edge at tt and ff. Cause: the
  long-channel inverters switched on the fast edge of s, and a long channel cut off by a fast
  edge dumps its charge into its drain, here onto a small MOS load. Fix: current-starved
  inverters, in which only short devices switch and long always-on devices set the current,
  each loaded by a 4x4 um MIM capacitor. d1 now stays within 11 mV of VSS, and the boost follows
  SAMPLE by 16 ns at ff, 25 ns at tt and 44 ns at ss (waveforms of tgate_stress runs).
- **Bottom plate below VSS at the hold (review R29).** With an input near 0 V, cb went 0.53 V
  below VSS at the hold edge and ct 0.72 V below VDDA, which forward-biases xmc's VDDA diffusion
  in the ct n-well. Cause: while g falls it draws charge from ct through xmg until x turns xmg
  off, and nothing held cb once the input side had let go. Fix: a tie-down on sb (xmb1) from the
  hold edge on. At 1 um it still left cb at -0.17 V and ct 0.38 V below VDDA at tt; it is 4 um.
- **Boost drooped over the track at ff.** The boosted gate fell 0.25 V over a track at ff, so
  that when cb returned to VSS, ct sat 0.56 V below VDDA (development run of tgate_stress, ff).
  Cause: the x pull-up, an lvt PMOS with its gate at ct, leaked 0.5 uA from ct through x into cb
  at 105 C (device currents of a single switch at ff). Fix: pfet_01v8_hvt 1/0.15 um, which also
  keeps the pull-up's strength for the hold edge.
- **Boost loss forward-biased the ct n-well.** With 0.6 pF, the charge that g takes at each
  kick left ct 0.33 V below VDDA at ff after a 1.2 V track. Cause: ct sits one boost above cb,
  and the boost is short of VDDA by VDDA Cg / (C + Cg). Fix: 0.9 pF (21x21 um).
- **Gate over the discharge node at the hold edge.** With the larger capacitor, g stood 1.92 V
  above n1 at tt, since n1 fell faster than g could follow through the cascode (development run
  of tgate_stress, tt). Fix: the cascode doubled to 8 um (1.83 V).
- **Kick stress with the hvt pull-up.** The hvt x pull-up is stronger at the kick and cb dipped
  to -0.05 V against bstd at 1.9 V: 1.957 V at ff (development run of tgate_stress, ff). Fix:
  the cb pull-down on bstd widened from 4 to 6 um (1.940 V). It is two devices, since one
  nfet_01v8 of W = 6 um, nf = 3 at L = 0.15 um stops ngspice (u0 not positive).
- **Plain gate's enable stack above VDDA (review R24).** Over whole conversions (stress, tt),
  xt2p read 2.047 V drain to source at each hold edge. Cause: with sb's device at VDDA and sd's
  below it, t1 floated at VDDA from the hold edge until sd fell, and sb's rising edge lifted it
  0.25 V above VDDA while tgn sat at VSS. Fix: sd's device at VDDA and sb's at tgn, so that t1
  is driven whenever it is high.
- **Small nodes beyond the rails at fast edges (review R24).** Driven by the logic (SAMPLE falls
  in 70 ps), sb rose in 0.1 ns, and at ff the starved sources dp1 and bp, sdb, s and tgp went
  40-100 mV beyond the rails: up to 1.998 V across a device of the switch (development runs of
  stress, ff). Cause: channel charge and Miller coupling of fast edges onto nodes of a few fF.
  Fix: xi1p 0.5 um and xi1n 1 um (sb rises in 0.6 ns at tt), a 2x2 um MIM on dp1, dn1 and sdb,
  sdb's pull-down 1 um, bstd's 1 um, and xt3p 1 um.
- **A MIM on the delayed edge's starved source released cb early.** A MIM from bp to VDDA
  stopped bp's kick, but it holds charge that bstx takes at once when xb4p turns on, so bstd
  fell before g was up and cb dipped to -0.1 V at ff (1.997 V bst to cb, development run of
  stress, ff). Fix: the MIM goes from bp to bstx, which carries no charge into bstx and takes bp
  down as bstx falls.
- **Swapped boost-enable stack (tried, not kept).** With sdb's device at VDDA, as in the plain
  gate's stack, b1 floated 0.14 V above VDDA through each hold after sdb's fast rise (1.943 V at
  tt), and sb's edge lifted bst above VDDA at ff. The stack stays as it was and sdb is held by
  its MIM instead.
- **ct n-well forward at the hold edge at ff.** With 0.9 pF, VDDA stood 0.28 V above ct when cb
  was tied down (development run of stress, ff). Cause: the boost is 0.89 of VDDA, and cb dips
  below VSS for a moment. Fix: 25x25 um (1.25 pF), boost 0.92-0.95 of VDDA.
- **Gate over the discharge node at ss.** With the slower sb, the cascode read 1.947 V from g to
  n1 at ss (stress, ss). Cause: g is tied to ct through xmg until x rises, so it waits for cb to
  fall while xmgd takes n1 down. Fix: the cascode widened to 16 um (1.915 V at 12 um in a
  development run, 1.890 V at 16 um).

Open points of the switch:

- The switch gate reaches 2.92 V over its bulk at ff, and the ct n-well 2.92 V over the
  substrate (tgate_stress, ff, 2026-12-26, with the 1.25 pF capacitor). The row switch_stress_v
  counts gate, drain and source pairs, because across an inverted channel the oxide sees Vgs;
  the n-well junction is rated far above 3 V.
- Over whole conversions the switch's worst pair at ff is 1.944 V (stress, ff, 2026-12-26),
  against 1.90 V aimed for. SAMPLE itself, from the logic's buf_2 on VDDD, reaches 1.941 V at ff
  and puts that across xi1n, so no sizing inside the switch takes the block below it. At tt the
  worst is SAMPLE's 1.857 V and at ss the cascode's 1.890 V; the worst junction is 0.201 V at
  tt and 0.246 V at ff (xmc's VDDA diffusion in the ct n-well) and 0.181 V at ss (x below VSS
  at xmxg), all from the same runs.
- Inputs below VSS still have no margin at ff. With the DC side of tgate_stress held at a level
  (`signoff sim signoff/zanrailsar.toml tgate_stress --corner ff --at dc_in=0,-0.02,-0.05`,
  2026-12-26) the switch reads 1.952 V at 0 V, 1.972 V at -0.02 V and 2.002 V at -0.05 V, about
  1.0 V a volt, so the rating is reached at 0 V at ff. At tt (`--corner tt --at dc_in=-0.05,-0.1`)
  it reads 1.899 and 1.949 V, which puts the rating at -0.10 V. The pair was not split out; an
  off device of the plain gate, with its gate at a rail, is the likely one.
- The switch now opens 495-574 ps after SAMPLE falls at tt (hold_step, tt, 2026-12-26;
  212-245 ps before sb was slowed), 367-437 ps at ff and 737-823 ps at ss, latest for inputs
  near 0 V. The linear part of that spread cancels between the two sides, and the held transfer
  stays linear (sampling_hd3_dbc -90.5 dBc at tt, -91.0 dBc at ss, -92.0 dBc at ff), but the
  model's sampling instant must follow it. B4 now moves 7-14 mV between SAMPLE falling and the
  switch turning off. Before this repair, and before the bench's preamp load went from 0.2 to
  0.27 pF, HD3 read -103.6 to -113.5 dBc and B4 moved 30-37 mV; we have not split the change
  between the slower edge, the larger capacitor and the load.

## DAC and drivers

- **Drivers too slow at ss.** The first sizing gave equal NMOS and PMOS conductance; dac_settle
  read 14.5 ns for B8 at ss. Cause: monotonic switching only ever moves a group from VREF to
  VSS during conversion, so the NMOS alone sets the speed, and it was the smaller device.
  Fix: NMOS of B8 16 um (was 4 um), halving down the groups: 12.7 ns at ss, 9.7 ns at tt
  (the rest is the 50 ohm reference and the array's own coupling).
- **Full scale (second review of the plan, case 2).** With all bottom plates at VREF while
  tracking, full scale is VREF * Cs / (Cs + Cp): with Cp of 11 units (0.25 pF, read from the
  MSB step in the converter at tt, 587 mV for 256 units) it is 1.175 V, inside the required
  +-1.2 V. (That Cp was read in a development run of the converter at tt, +0.3 V input, whose
  deck is not kept.) Fix: group B4 (16 units) tracks the input while sampling and goes to VREF after hold;
  full scale VREF * Cs / (Cs + Cp - 16 Cu), about 1.21 V at that Cp. B4 + B3 (24 units) was the
  first choice; with the measured Cp it would give 1.23 V, a larger gain error, so B4 alone
  is kept. The dc8 inputs at +-1.18 V hold it: a clipping converter misses function_tt there.

- **Reference bounce at the MSB step (review R20, R23).** At the MSB step of a Vd = 0 conversion
  at tt the held groups' bottom plates dipped from 1.2 V to 0.24 V for about 3 ns, since VREF
  behind its 50 ohm had no decoupling. A large decoupling is no cure: the step draws about
  3.6 pC, and what is left on VREF 25 ns later (50 ohm times Cdec is a pole of its own) reaches
  the comparator through the held groups; by estimate 130 pF to 5.6 nF leaves more than 1/8 LSB.
  Fix: 12 pF a side (16 nfet_01v8 10/9 um MOS capacitors on each driver, 24 pF on VREF in all),
  a 1.2 ns pole: VREF stays above 1.131 V at tt and 1.141 V at ss, and B8 settles to 1/8 LSB
  in 10.7 ns at tt (before the last change of the switch) and 14.0 ns at ss from the CLK edge
  (dac_settle).
- **B4 floated at track start (review R20).** B4 went to 2.1 V for 0.13 ns when tracking began
  after a large input, because its driver let go of VREF before the tracking switch closed (the
  PMOS bulk is at VREF). Fix: a make-before-break handover from two delayed copies of SAMPLE:
  the tracking switch closes on SAMPLE or its first delay, and the driver goes to high impedance
  only between the first and second delay. dac_settle reads B4 between -0.001 V and 1.200 V at
  ss.
- **dac_settle was timed from an ideal D edge.** The plan counts the DAC from the CLK edge
  through the logic's flip-flops. Fix: the bench drives SAMPLE and D8..D0 from dfrtp_1 flip-flops
  of the kit on CLK, and times every step from the CLK edge (the whole logic in the loop took
  9 minutes a run for the same figure).
- **Each step dragged the other groups past the rails (review R24).** The stress bench at tt
  read the top plates down to -0.38 V at the MSB step of a near mid-scale conversion, and the
  groups already at VREF up to 0.88 V above it when the plates returned after a code near full
  scale (B2's driver drain against its n-well at VREF). Cause: the moving group fell through its
  16 um NMOS in a fraction of a nanosecond while the other groups were held by lvt PMOS of about
  a third of its conductance a unit, so they followed the top plate and then pushed it past its
  final value. Fix: B8 ... B5 ramp their output gates through res_high_po (the NMOS gate rises
  through 57-113 kohm, the PMOS gate falls through 8-11 kohm, the two never on together), so each
  of their edges takes a few nanoseconds at every corner, and every driver holds its plate
  stiffly once on (lvt PMOS three times the old width, B8's NMOS 24 um against B7's step).
  Long-channel pull-ups alone were not used, since their strength moves too much over the
  corners. The stress bench now reads the top plates no lower than -0.030 V at tt, -0.033 V at
  ss and -0.023 V at ff, the drivers' worst at 1.84, 1.75 and 1.94 V and 0.164 V forward, and
  dac_settle 11.8 ns at ss against 14.0 ns before (2026-12-26).
- **A resistor-fed PMOS gate let go of its plate.** With only rp holding gp at VSS, B8's step
  dragged B7 0.19 V below VREF and the channel capacitance of B7's on PMOS took gp 0.13 V below
  VSS at ff (2.01 V on the gate driver). Fix: a PMOS capacitor on each gp (5-20 um by 5 um) with
  rp shortened to keep the ramp: 0.026 V below VSS at ff (block runs of one side, ff).
- **Logic nodes kicked past the rails (review R24).** Every small node of the drivers went up to
  0.33 V past a rail on a fast input edge through its driving stage's gate-drain capacitance:
  the B4 handover's long-channel delay chain (SAMPLE_DD at -0.33 V at tt, 2.13 V on xd4p and
  0.33 V forward on xd4n's drain), the first inverter of each group, the B4 group's gating, and
  the D lines themselves, which the logic's buf_2 drove 0.05 V above VDDD at ff. At ff, with
  VDDA at 1.9 V, 0.05 V of kick is the whole margin to 1.95 V. Fix: short-channel delay
  inverters and a 4 x 1 um NMOS and PMOS capacitor on each delay node, each first inverter's
  output, the B4 gating nodes and each D input; B4's NOR takes D from a buffered copy so that its
  series node sees a slow edge.

## Bias

- **Start-up never let go.** The start-up sense node sat at 0.62 V in steady state: its pull-up
  (0.42/8 um PMOS) nearly matched the pull-down (a 2/1 um copy of the loop current), so the
  start-up device kept feeding the loop and the current crept for microseconds. Fix: pull-up
  0.42/20 um, sense 4/1 um: the node sits at 15 mV, and bias_start settles in 60 ns at tt,
  76 ns at ss, 49 ns at ff.
- **A settle time of 717 ns from a current that had settled in 60 ns.** The trapezoidal
  integrator rang on the bias line's capacitors, and the 2% band was crossed by that ringing
  late in the run. Fix: the benches integrate with gear.
- **Loop gain read -0.24 dB.** The bias_loop bench closed the loop for DC with 1 kH, which is
  6 kohm at 1 Hz against a node of about 20 kohm: the loop was not open. With 1 GH the loop
  reads -6.7 dB at every corner, near the 1 / (1 + gm R) of the beta multiplier.

## Preamp and latch

- **No gain at input common mode 0 V.** With the pair at 180/0.5 um, preamp_ac read a gain of
  1.9 at 0 V (tt): the pair's source sat at 0.60 V and the outputs at 0.53 V, so the pair was in
  triode. Fix: the same area as 90/1 um (higher Vsg, half the drain junction and overlap):
  gain 4.7 at 0 V (ratio 0.8), and 5.7 at 0 V at tt with crossed-mirror ratio 0.85, but 1.6 at
  ff, where the pair's |Vt| is lowest hot and leaves it little drain room (review R18). Fix: a
  bleed of three tail units into each output (nfet_01v8 24/3 um) takes nine tenths of the pair
  current, so the NMOS loads carry a tenth, their Vgs stays low and the outputs sit low enough
  for the pair at common mode 0 V; the pair was 90/1.5 um lvt for more Vsg (now 120/1 um, see
  the offset notes). The least gain over 0-0.65 V was then 43.5 at tt, 50.6 at ss, 26.6 at ff.
- **Preamp current read 89 uA.** The latch's SR hold took its symmetric, metastable operating
  point in .op, and its output buffers conducted. Fix: the AC bench sets the hold's nodes; the
  preamp itself draws 31 uA at tt.
- **A wrong decision inside the converter.** In the first converter run (tt, +0.3 V input) the
  comparator decided a 0.49 mV residue the wrong way, though the same inputs replayed into the
  comparator alone decided right. Cause: the latch's PMOS pair ran at a high overdrive (its
  tail 4/0.35 um fully on), so a 3 mV input to the latch built only 8 mV between x1 and x2 by the
  regeneration threshold, within reach of the kickback's asymmetry. Fix: tail 0.5/0.35 um:
  28 mV in the same replay; decision time 1.0 ns at tt, 1.4 ns at ss (1.46 and 1.94 ns after
  the larger latch pair of the offset notes).

- **Preamp time constant (preamp_tau, unmet).** preamp_ac at ss reads 46.5 ns against 2.5 ns.
  Gain and time constant are set by the same output conductance, so their product is
  gm / Cout: a gain of 10 in 2.5 ns needs 637 MHz at ss, where the pair gives 0.195 mS at
  9.6 uA a side, so each output could carry at most 49 fF. The outputs carry the load mirrors'
  gates, the latch pair and the pair's own overlap and junctions: 170-200 MHz. Four resizings
  in an exploration copy of preamp_ac (within 5% of the bench at ss):

  | attempt | change | gain at ss | tau at ss | why it falls short |
  |---|---|---|---|---|
  | 1 | load mirrors 2/1 and 1.7/1 | 53-61 | 24-29 ns | the rest of the capacitance stays |
  | 2 | as 1, latch pair 2/0.5 | 53-61 | 18-22 ns | 3.4 ns at a gain of 10; latch offset share about 0.7 mV (estimate) |
  | 3 | as 2, bleed sinks 8/1 | 5.0-7.1 | 1.7-2.2 ns | the gain falls below 10 |
  | 4 | as 2, pair 62/1.5, 7 tail units | 31.6 | 9.1 ns | 40.7 uA at tt, and still 553 MHz |

  The preamp therefore works as an integrator between equalisations (next note). What the
  latch sees is the gain at its clock edge: 21.0 at tt, 16.8 at ss, 19.1 at ff (preamp_ac,
  row preamp_gain_lclk), with decisions of 1.58, 1.72 and 1.62 ns (comparator). The row
  preamp_tau stays as written, unmet, in signoff/pending.
- **Comparator memory (review R16, R21).** After a 600 mV decision the preamp was still
  saturated at the next LCLK edge at ss: the trip point moved by 2.69 mV. Speeding the preamp
  costs about 48 uA (budget 40 uA), and equalising until shortly before LCLK leaves the latch a
  gain of 1.5-2.8. Fix: an NMOS switch (2/0.15 um) shorts the preamp outputs from the CLK edge
  that steps the plates until about 12 ns later, when the MSB step is within 1 mV of final;
  the pulse comes from EQR of the logic through eqgen (RC delay on res_high_po and a MIM
  capacitor, cleared while EQR is low). comparator_memory reads 0.0007 mV at tt, 0.0004 mV at
  ss, 0.004 mV at ff, against 0.29 mV.
- **SR hold at ff (review R19).** On small inputs at ff both x nodes rose to 0.48-0.62 V before
  they split, near the set-reset inverters' threshold. Fix: the inverters' NMOS are weak and
  long (0.42/0.5 um), which lifts their threshold above that common level. The comparator
  bench prints how far both active-low inputs of the hold are pulled below VDDA at once:
  0.079 V at tt, ss and ff (row latch_set_reset_exclusive, at most 0.3 V).
- **The power-down node went past both rails at wake.** Over whole conversions from power-down,
  PD's 0.1 ns fall threw the preamp's pdb to -0.26 V, which put 2.06 V between gate and drain of
  the clamp xpc and 0.26 V forward on the inverter's NMOS drain (stress, tt, 2026-12-26). Cause:
  the drawn pdb couples 5.1 fF to PD and had about 20 fF of its own. Fix: gate capacitors of
  8/2 um on pdb, a PMOS to VDDA for the low state and an NMOS to VSS for the high one (about
  260 fF), and the inverter at 2/1 um. pdb no longer shows among the stress bench's worst devices.
- **The latch reset pulled the preamp outputs below VSS.** With pdb held, the stress bench read
  2.08 V at ff (1.90 V at tt) between gate and drain of the equaliser, because at every LCLK fall
  both outputs went to -0.18 V while EQ was high. Cause: the reset pulls ns, a1 and a2 down, and
  the charge of the latch pair's channel (16/1 um) leaves through its gates into the outputs,
  which the preamp cannot hold. A slower reset (a weak lclkb pull-up) still left -0.08 V at ff
  with 30 ns of reset at ss. Fix: the latch pair at 8/0.5 um, a quarter of the gate area. The
  outputs stay above -0.006 V and the equaliser sees 1.84 V at ff. The pair's offset share rises
  to about 0.5 mV at the input (estimate), which adds about 0.1 mV to the 1.35 mV record.
- **The latch tail's node went below VSS at LCLK rise.** With the smaller pair, the stress bench
  read 2.12 V between drain and source of the latch tail xmt at ff (2.05 V with the 16/1 um
  pair, hidden behind the equaliser). Cause: ns rests near VSS after the reset, and lclkb's fall
  couples it to -0.22 V through the tail and 4.3 fF of drawn wiring. Fix: a PMOS gate capacitor
  of 8/2 um from ns to VDDA, inverted while ns is low: ns stays above -0.04 V at ff. The
  decision takes 0.5-0.9 ns longer (4.08 ns at tt, 4.77 ns at ss, 3.87 ns at ff, comparator).
- **eqgen's pulse node went past VDDA.** Behind the latch, eqgen's eqb read 0.08 V above VDDA at
  ff (1.98 V on the output NMOS), thrown by eqrd's edge into a node of a few femtofarads. Fix:
  gate capacitors of 2/2 um on eqb, an NMOS to VSS and a PMOS to VDDA.
- **The SR hold's stack nodes went below VSS at ff.** The stress bench read 1.98 V across the
  hold's upper NMOS (stress, ff, 2026-12-26). Cause: qm and qbm float once the lower NMOS turns
  off, and the falling edge of qb or q threw them to -0.08 V. Fix: a PMOS gate capacitor of
  2/2 um from each node to VDDA, inverted while the node is low. Both stay above -0.011 V.
- **eqgen's input buffer went past VDDA.** eqrb and eqrd read 0.07 V above VDDA at ff (1.97 V),
  thrown by EQR's edge from the logic and by eqrb's own edge through the inverters' gate-drain
  capacitance. Fix: gate capacitors of 2/2 um on each node, an NMOS to VSS and a PMOS to VDDA.
  Both now stay within 0.01 V of the rails. The EQ pulse ends 0.5-0.7 ns later.
- **EQR itself overshot VDDA.** With eqrb held, the worst became 1.957 V on eqgen's input
  inverter, because the logic's EQR output rises 0.06 V past VDDA on its own edges. Fix: an NMOS
  gate capacitor of 2/2 um on eqgen's input. EQR now peaks at 1.924 V.
- **The latch's x nodes went below VSS at LCLK rise.** Hidden behind the hold, x1 and x2 reached
  -0.055 V (1.955 V on the set-reset inverters). Cause: lclkb fell in 0.2 ns and released the reset
  switches before the weak tail lifted x1 and x2. Fix: a weaker lclkb pull-down (0.5/0.3 um) and a
  PMOS gate capacitor of 2/1 um on lclkb. x1 and x2 stay above -0.039 V.
- **A weaker pull-down alone left lclkb exposed.** With only the weaker pull-down, the output
  buffer's o1 edge, drawn beside lclkb, threw it to -0.053 V (1.954 V). The gate capacitor on
  lclkb holds it, now at -0.045 V at worst.
- **Capacitors on o1 and o2 did not help.** As the hold flipped, q or qb rose 0.043 V past VDDA
  while o1 or o2 dipped to -0.03 V (1.95 V). PMOS gate capacitors on o1 and o2 left the dip as it
  was, since o1 is driven and its dip is the kick current through the buffer NMOS's on-resistance.
  Fix: NMOS gate capacitors of 2/1 um on q and qb instead, which slow the edge that kicks. q and
  qb now peak at 1.926 V and o1 and o2 at -0.019 V.
- **Smaller reset switches moved the dip.** Reset switches of 0.42 um on x1 and x2 cut the charge
  they inject at LCLK rise, but at the next reset the falling x node kicked the other to -0.05 V
  through the weaker switch. We kept them at 1 um.
- **Result.** The comparator block reads 1.946 V at ff, 1.855 V at tt and 1.802 V at ss (stress,
  2026-12-26), against 1.95 V. The worst at ff is now on the logic boundary. LCLK's rising
  edge kicks CMPN to 1.946 V, and LCLK, which the logic drives to 1.943 V, stands 1.946 V above
  lclkb in the clock inverter. The decision takes 0.7-0.9 ns longer (4.82 ns at tt, 5.65 ns at
  ss, 4.55 ns at ff, comparator), and the drawn latch grows from 1959 to 2420 um2.
- **The offset rose with eqgen's capacitors (open).** offset_sigma reads 1.76 mV at tt on seeds
  1-30 against 1.36 mV before (offset, tt, 2026-12-26). The latch's changes alone read 1.33 mV,
  so the rise comes with eqgen's. EQ ended 0.5-0.9 ns later with them; the delay resistor at
  80 um in place of 90 um puts the end of EQ back (9.8 ns at tt, 13.4 ns at ss, 8.1 ns at ff,
  comparator bench), but the offset still reads 1.757 mV, so the end of EQ is not the cause.
  The slower edges of eqrb and eqrd are the next suspect; it was not run down. The row holds
  (2 mV), and the 100-sample record gives the margin as it stands.

## Benches

- **The offset search lost its bracket.** ngspice opens a new plot for each tran, and a vector
  made in one plot is not found from the next, so the search's bounds vanished after the first
  trial. Fix: values kept across trials are string variables.

- **Two benches lost their probes when the converter was split.** After sar_adc became sar_core
  plus the logic, and the preamp gained its EQ port, powerdown failed at ff with "no such vector
  as v(xadc.topp)" and bias_start and bias_loop with "too few parameters for subcircuit preamp"
  (signoff sim, ff and the crossings). Fix: the decks probe v(xadc.xcore.topp) and tie EQ low.
- **The same subcircuits typed into several decks.** The SAMPLE buffer stood in three decks and
  the RTL's bridges and buffers in two; they are now benches/sample_buffer.spice and
  benches/ctrl_rtl.spice, included by each deck (hold_step, tgate_stress, wake and dc8 at tt and
  tgate_ron at ss gave the same figures after the change).
- **No bench stepped the DAC under the switch (review R24).** tgate_stress holds the switch to
  1.95 V but never moves a group, so the top plate's swing past VSS at the MSB step went unseen.
  Fix: the stress bench, four whole conversions of the converter at every corner, whose script
  takes every device of the switches, drivers, arrays and comparator from the expanded netlist.
- **The stress bench missed a driver at its old width.** With B6's PMOS planted at its old 8 um,
  the bench read 0.191 V forward in the drivers at tt, under the row. None of its conversions
  returned B8 and B7 while B6 was held at VREF, the case that pushes a held group hardest: its
  third input, then +0.6 V, let the N side take B7 (code 765). Fix: +0.66 V (code 790), where P
  takes B8 and then B7 and keeps B6: 0.317 V forward with the fault against 0.164 V without it
  (stress at tt, 2026-12-26). The planted fault drv_pmos_width holds that case.
- **The stress bench failed to read its run after the switch's merge.** Its post stopped on 18
  nodes not saved (xcore.xswn.bp, dn1-dn4, dp1-dp4 and the same on xswp), which the merged
  switch has and the deck's list predates. Fix: the .save lines regenerated from the run's listing
  with `benches/stress.py --save-lines`.

- **The clock gate's rows stopped the sign-off run.** The first CI run with the clock_gate bench
  ended in an error on its three rows: the deck never uses {vdd}, which the corners set, since
  the logic alone has no VDDA. Fix: each row gives that reason, so that signoff knows VDDD is the
  supply that the corners move (CI run of 2026-12-26).

- **Active power rose from 144.6 to 166.9 uW.** The CI run of 2026-12-26 reads VDDA 110.3 uW,
  VDDD 47.0 uW and the reference 9.5 uW at tt, against 97.3, 38.3 and 9.0 uW before the repairs
  of the drivers, the switch and the comparator. The gate capacitors that hold the drivers'
  inputs and small nodes, and the ramped gates of B8 to B5, are charged at every step; they were
  not weighed one by one. The row (250 uW) holds.

## Power-down

- **7.5 uA on VDDA in power-down at ff (row: 5 uA).** The powerdown bench (ff, 105 C) read
  7.47 uA. Cause, found block by block with each block's power-down inputs: the gate-logic
  PMOS of the blocks (switch gate inverters, driver buffers, the latch's hold and buffers) were
  pfet_01v8 at L = 0.15 um, which leaks 92 nA/um with its gate at its source at ff, 105 C; and
  the latch's lvt tail, off with its gate at VDDA, leaked 0.3 uA (pfet_01v8_lvt at L = 0.35 um:
  642 nA/um). Fix: those PMOS are pfet_01v8_hvt (0.25 nA/um), as in the kit's logic cells, and
  the latch tail is a pfet_01v8 1/0.35 um. The blocks alone then draw about 8 nA at ff.

## The converter in ngspice

- **No code at ss and ff.** The first converter runs at ss and ff printed no DRDY. At ss the
  power-down flip-flop (dfstp_1, D tied low) never cleared and the synchroniser never
  released the logic; at ff the cycle counter took an eleventh decision. The logic alone did
  the same, and each cell alone worked; the outcome changed with the time step (right at a
  0.2 ns maximum step, wrong at 1 ns, wrong another way with trapezoidal integration). Cause:
  ngspice's default charge tolerance for step control, 1e-14 C, is more than the whole charge
  of a logic cell's internal node (a few fF at 1.8 V), so the step control never looked at
  those nodes. Fix: the converter benches set chgtol = 1e-15 C: the logic alone is then right
  at ss, tt and ff, with the same timing as at a 0.2 ns step. The cost is run time.

## Offset

- **Offset sigma 2.62 mV over 30 samples at tt (row: 2 mV).** The offset bench with mismatch
  (`signoff sim signoff/zanrailsar.toml offset --corner tt`, 30 samples) read 2.62 mV with the
  latch pair at 8/0.5 um, and 2.44 mV at 16/1 um. Cause: the preamp's gain of 5.7 at common
  mode 0 V let the latch's offset through. Fix: the bleed and the equalisation of the preamp notes
  give the latch a gain of 21 at its clock edge: 1.61 mV at common mode 0 V, 1.60 mV at 0.6 V.
  Which devices carry it was found by a gate offset on each device in turn (tt; preamp devices
  from the operating point, latch devices by bisection of the trip point), times the kit's
  sigma for that device:

  | devices | W/L (um) | sensitivity | share a device |
  |---|---|---|---|
  | preamp pair | 90/1.5 | 1.00 | 0.94 mV |
  | preamp bleed sinks | 24/3 | 0.95 | 0.38 mV |
  | latch pair | 16/1 | 0.048 | 0.13 mV |
  | latch PMOS cross pair | 2/0.35 | 0.0072 | 0.094 mV |
  | preamp diode loads | 10/1 | 0.018 | 0.031 mV |
  | preamp crossed loads | 8.5/1 | 0.015 | 0.028 mV |
  | latch NMOS cross pair | 1/0.15 | 0.0008 | 0.007 mV |

  The threshold terms add to 1.45 mV; the rest of the 1.61 mV is the kit's other mismatch terms
  and the spread of a 30-sample estimate (about 13%). The pair carries 84% of the variance and
  the bleed sinks 13%; the NMOS loads, which carry a tenth of the current, almost nothing.
  The table is of the comparator at that time. The preamp pair is now 120/1 um and the latch
  pair 8/0.5 um (the stress notes); the offset record gives the sum as it stands.

- **The offset bench set CI's length.** Each of its 30 samples took about 1.6 minutes: 28
  trials of 312 ns, each from EN low with the bias starting, and the circuit reloaded for each
  trial. The 30 samples filled the cores for the first 7 minutes of CI, so the power bench, the
  longest, started late and CI took 31.4 minutes (2026-12-25). Fix: the bias starts from its
  operating point with EN high, each trial is the one 61 ns decision cycle, and the plates' levels
  are plain sources altered between trials. On six samples the trip points stayed within 0.03 mV
  of the earlier bench's (`signoff sim signoff/zanrailsar.toml offset --corner tt --samples 6`),
  at about 20 s a sample.

- **The offset row held only on its first 30 seeds (review R26).** Extracted at tt, seeds 1-30
  gave 1.82 mV but seeds 31-60 2.10 mV, and 90 samples 1.81 mV with a 95 % interval of
  1.58-2.12 mV. The 90/1 um pair carried about 86 % of the variance. Fix: the pair at 120/1 um,
  a third more area. The 100-sample record (`make offset-record`, tt, extracted, 2026-12-26)
  read 1.35 mV (1.16-1.54 mV); seeds 1-30 gave 1.20 mV, 31-60 1.27 mV, 61-90 1.39 mV. The
  larger gate costs linearity through the plates' capacitance (the model notes). After the
  stress repairs of the latch and eqgen (preamp and latch notes) the record reads 1.70 mV
  (1.46-1.93 mV), 1.76 mV on seeds 1-30 and on 31-60 (`make offset-record`, 2026-12-26).
- **The offset record could pass on an incomplete run.** Its first version skipped a sample
  folder without a log. It now fails on a missing log, a garbled figure or a sample count other
  than the one asked for (tests/test_offset_record.py).

## Control logic

- **The logic's drain capacitance was missing.** signoff simulated the logic from the kit's cell
  netlists, which carry no junction areas, so the converter benches saw the logic light. Fix:
  every kit cell that synthesis uses is listed as a `[[cell]]` with the kit's own layout,
  extracted with `parasitics = "c"` (tests/test_logic_cells.py holds the list against the build).
  rtl/netlist2spice.py is kept over yosys's `write_spice`, because the Liberty cells carry no power
  pins: `write_spice` on the synthesised netlist writes instances such as
  `X0 cnt.3 1 sky130_fd_sc_hd__clkinv_1`, with no VPWR or VGND and the port order guessed (yosys
  run of 2026-12-25). The converter now only writes the cell instances.
- **Equalisation needs its own edge.** The preamp's outputs are shorted from the CLK edge that
  steps the plates until about 12 ns later (review R21). The logic gives EQR, CLK high during the
  cycles whose falling edge starts a decision, from a flip-flop on the falling edge of CLK; the
  eqgen cell makes the pulse from its rise with an RC delay.
- **Plates back before tracking (review R22).** The plates now return on the last decision's edge,
  one cycle before SAMPLE rises, and tracking takes cycles 0 to 4, so the switch never closes onto
  a plate that is still moving.
- **The converter benches took 12-29 minutes a corner.** With the logic as kit cells (now their
  extracted layout), dc8 took 28.8 minutes and wake 19.6 minutes at tt on one thread, most of it
  in the cells' internal nodes at a 1e-15 C charge tolerance. Fix: dc8 and wake run
  rtl/sar_ctrl.sv in Icarus through d_cosim, its outputs through bridges with 0.2 ns edges and a
  kit buffer each into the analog: 4.0 and 2.2 minutes at tt, with the same eight codes and the
  same wake (1.2193 against 1.2192 us). power and powerdown keep the cells.
- **The RTL was unknown at the start of those benches.** The flops stayed unknown after t = 0 and
  PD read 0 in place of its reset level of 1 (a deck of the bridges and d_cosim alone, tt). Cause:
  EN is low from t = 0, so the RTL sees no falling EN edge; its flops are first reset at the first
  CLK edge (31 ns), and EQR, behind the falling-edge flop, at the first falling edge. Fix: the
  output bridges send unknown as 0, the reset level of every line but PD; PD low for the first
  32 ns falls while EN holds the bias, and so the preamp tail, at zero current.

- **The logic's bench.** tb/ checks the RTL around a behavioural DAC and comparator: the code of
  every DC and sine input, the cycle map, DRDY, the wake length, EN dropped at every cycle and
  CLK held in every cycle. Nothing failed on rtl/sar_ctrl.sv at its first run
  (`signoff sim signoff/zanrailsar.toml logic --corner tt`); eight slips on copies of the RTL
  (swapped D_P and D_N, a group index off by one, DRDY a cycle early, DOUT or EQR without its
  reset or gate) each gave hundreds of failures. Icarus 13 refuses an `automatic` variable in an
  `always` block, so the comparator model schedules its decision directly. The RTL does not
  guard WAKE_CYCLES against values below 6, which the product does not use.
- **The flow overfilled its core.** At CORE_UTILIZATION = 40 the stock flow ended at 54 % of the
  core: its buffers on all 35 ports and the clock tree added about 600 um2 to synthesis's
  1950 um2. Fix: 32, which ends at 44 % (`make flow`). The timing run warned that EN had no input
  delay (its maximum delay bounded it); it now has a zero input delay on CLK.

- **22 uA on VDDD in power-down at ff (review R27).** With EN low and CLK running, the 43
  flip-flops were held in reset but their clock pins toggled: 22.2 uA at ff, 105 C, against
  0.05 uA with CLK stopped. Fix: the kit's integrated clock gate sky130_fd_sc_hd__dlclkp_4 on EN
  clocks every register. Its latch is transparent while CLK is low, so an EN edge anywhere in the
  cycle gives no runt pulse. VDDD in power-down at ff is now 0.42 uA, and VDDA, VDDD and VREF
  together 0.44 uA (`signoff sim signoff/zanrailsar.toml powerdown --corner ff`, 2026-12-26;
  project row powerdown_total_ua, at most 1 uA). The clock_gate bench drives the logic as
  extracted cells with EN edges at four CLK phases each way: no runt pulse, no clock edge while
  EN is low, and the reset released on the second CLK edge after EN at every phase (tt,
  2026-12-26).
- **The reset moved with the gate.** With the registers on the gated clock, EN low from time 0
  gives an RTL simulator neither a reset edge nor a clock edge, so every flop stayed unknown in
  the d_cosim benches. Fix: outside synthesis the reset line is held low for the first
  picosecond. Synthesis and the cell netlists see the plain `rst_n = EN`.
- **The clock gate bench read 10.9 uA of VDDD in power-down.** Its first run connected the logic's
  subcircuit in the order of yosys's port list, which changed when the gate was added, so CLK
  drove a data input. Fix: rtl/netlist2spice.py writes the subcircuit's ports in the order of the
  RTL module's header and fails if the two lists differ (tests/test_netlist2spice.py).
- **DOUT behind a second gate was dropped.** Gating the ten DOUT registers with a clock gate that
  opens once a conversion would save part of their clock power while converting, but in the cell
  bench the gated clock arrived after the data from the ungated registers changed, a hold race
  that only a balanced clock tree removes. The registers that load once a conversion stay on the
  run clock.

## Comparator layout

The preamp and the latch are drawn by `make layout`. `layout/place.py` reads each cell's netlist,
finds the pairs and mirrors, and places them common-centroid (the preamp pair in ABBA rows, each
mirror's reference between its outputs); it shares diffusion where every neighbour's net agrees and
merges wells otherwise. `layout/draw_comparator.tcl` draws every unit with the kit's Magic generator
and routes by rules for this cell alone: metal1 stubs to metal2 tracks beside each row, metal3
spines for nets on more than one track, the two nets of each couple (x1/x2, a1/a2, q/qb and so on)
side by side at mirrored places.

| cell | device area unmerged | merged | drawn |
|---|---|---|---|
| preamp (pair 90/1 um) | 1713.5 um2 | 762.9 um2 (0.45) | 3405.8 um2, 39.4 x 84.6 um |
| latch | 418.2 um2 | 114.9 um2 (0.27) | 2000.1 um2, 27.4 x 71.2 um |

Merging halves the device area or better, as in the seed paper's Table 2, but the tracks and
spines more than undo it: the comparator was 0.0054 mm2 against the plan's 0.002 mm2. With the
pair at 120/1 um, the smaller loads and the inner spines below, the preamp is drawn in 2956.2 um2
(36.8 x 78.5 um) and the comparator in 0.0050 mm2 (`signoff run signoff/comparator.toml`,
2026-12-26). The stress repairs' gate capacitors then grew the preamp to 3085 um2 and the latch
to 2420 um2 (the same command in the CI run of 2026-12-26).

- **The preamp gained too little at the latch clock at the slow-hot crossing (review R25).**
  preamp_gain_lclk read 9.41 at ss, 105 C, 1.7 V on the extracted preamp. The preamp integrates
  only from the RC-timed end of EQ to LCLK, into about 77 fF of wiring on each output, because
  the outputs' spines ran to the cell edge as ports do. Fix: the EQ delay resistor at 90 um in
  place of 110 um, so that EQ ends 13.2 ns after the CLK edge at ss (9.7 ns at tt, 7.9 ns at ff,
  comparator bench); the pair's drains (the preamp outputs) get inner spines like the other
  couples, 50.5 fF of wiring each; the loads at 5/0.5 and 4.25/0.5 um and the bleed sinks in six
  fingers, which take gate and drain off the outputs. EQ now ends about 1 ns before the MSB step
  is within 1/8 LSB at ss; what the preamp integrates of the step's tail moves the MSB decision
  by about 0.03 LSB (ss, 105 C, from the DAC waveform). Crossings on the extracted comparator
  below.

- **Every gate open in LVS.** `signoff extract signoff/comparator.toml preamp` found 58 nets
  against 10. The generator centres its cell on the bounding box, not on the gate, so with only a
  top poly contact the gate sits 0.155-0.18 um below the origin and the stubs stopped short. The
  gate centre is now measured from each generated cell.
- **The extracted comparator always answered OUTP.** x1 had 7.0 fF to lclkb against 0.3 fF on
  x2, from neighbouring tracks and spines (comparator bench, tt). Matched nets now run between
  two bulk tracks, and a net without a partner that crosses one spine of a couple is extended
  across the other: lclkb reaches x1 and x2 with 0.378 and 0.377 fF.
- **Wrong decisions at ff, common mode 0 V.** A run with the schematic preamp and the extracted
  latch failed, the reverse passed: x1 and x2 differed by 0.9 fF. The single devices are placed
  mirror-symmetric about the centre pair, and the two nets of a couple get tracks and spines of
  one length.
- **Decision time four times the schematic's.** 6.60 ns at tt, 8.33 ns at ss against 1.58 and
  1.72 ns: the latch carried 544 fF of wiring, every multi-row net having its spine at the cell
  edge and the SR hold lying beyond the pair rows. The inner nets of each couple now have spines
  over the devices near their pins and the SR hold sits in the flat row: 4.23 ns at tt, 5.07 ns
  at ss, 3.83 ns at ff, 349 fF (`signoff run signoff/comparator.toml`). Every stage carries part
  of what is left (runs with one group of nets' wiring removed), so no single net closes it.
- **The preamp outputs differed by 1.3 fF.** A mirrored piece mirrors a unit with an odd finger
  count but not one with an even count, so one diode load had two drain contacts and the other
  one. Even-finger units now keep their orientation: 76.61 and 76.84 fF.
- **Magic hung on the latch.** A floating-point test in the spine-spacing loop never became
  false; it now allows 0.001 um. With a 2.6 um spine pitch the outer spines landed on the edge
  spines (LVS); the pitch is 2.0 um and the script stops if a spine would leave the row.

Extracted against schematic, tt unless named (extracted runs through `[[cell]]` layout entries):
offset sigma over 30 samples 1.34 mV against 1.61 mV (mean -0.26 mV, and +0.024 mV with no
mismatch); comparator_memory 0.011 mV at tt and 0.009 mV at ss. The layout adds no measurable
offset; the lower sigma lies within the spread of a 30-sample estimate. Not done: dummy fingers at
the ends of the pair rows.

- **Thin margin on the gain at the latch clock edge.** With the preamp extracted, each output
  carries 76.6 fF of wiring, and the gain that the latch sees at its clock edge falls from 16.8 to
  10.3 at ss (13.6 at tt, 14.2 at ff; preamp_ac in the CI run of 2026-12-25), 3% above the row.
  The outputs' wiring is the next thing to shorten if a size changes.

## The model

The model (`model/sar_model.py`) takes its parameters from block runs of the netlist under test
at each corner and mismatch sample (`benches/model_params.py`). Its notes, from
`signoff sim signoff/zanrailsar.toml model --corner C` and `... agree --corner tt` runs of
2026-12-25, schematic blocks with the comparator extracted:

- **The top plate's parasitic counted the preamp's gain.** The first capacitance run drove each
  plate with the preamp's outputs free: 0.54 pF a side, and 0.59 against 0.41 pF in one tt
  sample, where the offset tipped the outputs. Cause: the pair's gate-drain capacitance, seen
  through the preamp's gain (Miller), which the plates never see while a group steps, because the
  outputs are equalised then. Fix: the run holds EQ high (0.37 pF a side, equal on both sides).
- **The model missed the converter by 2 LSB at the ends of the range.** On the eight dc8 inputs
  the model read 9 and 1014 where the transistors read 11 and 1012 (agree, tt), a gain 0.4 %
  higher. Cause: the comparator's input capacitance depends on both plates. A pair device whose
  gate is well above the other has no channel, so a plate's own capacitance falls from 0.37 pF
  with the plates equal to 0.28 pF, and their mutual capacitance from 76 fF to 7 fF. The plate
  that starts high holds less charge in the pair at the hold than at the end, so the transfer
  bends. A run that forced the code of the 1.18 V input onto the transistors showed the MSB step
  0.2 % larger than the equal-plate capacitance gives. Fix: the run reads each side's own and
  mutual capacitance on a grid of common mode and difference (49 points), and the model solves
  both plates together from their charge. The codes now agree exactly (0 LSB), and the same term
  costs SNDR: it is the largest share at every corner, most at ff.
- **SNDR 54.4 dB at ff (row: 56 dB).** With the pair at 90/1.5 um, two of ten ff samples read
  54.4 and 54.7 dB and the rest 56.0-57.4 dB; the parasitic's share was 1.0-1.1 mV and the INL up
  to 1.18 LSB (`signoff sim signoff/zanrailsar.toml model --corner ff --samples 10`). Cause: the
  pair's gate capacitance, which the plates see change as the pair switches (above). Fix: the pair
  at 90/1 um, two thirds of the gate area. The same ten samples read 57.5-60.4 dB with a share of
  0.46-0.54 mV. The offset's pair term rises by the square root of 1.5, and preamp_gain_lclk at ss
  falls from 10.3 to 10.15 (extracted), the row's thinnest margin; the time constant improves
  from 84 to 62 ns at ss.
- **The larger pair cost SNDR at ff.** With the pair at 120/1 um for offset margin, the least
  SNDR of the ten ff samples fell from 59.43 to 59.09 dB (`signoff sim signoff/zanrailsar.toml
  model --corner ff`, 2026-12-26): the stretch row of 59 dB holds by 0.09 dB, the binding 56 dB
  row by 3.1 dB. dc8's error from the best line at tt rose from 0.53 to 0.71 LSB (limit 1 LSB).
  We keep the offset margin (1.35 mV against 2 mV on 100 samples then) over the stretch margin. A pair
  near 100 um2 would sit between the two; it was not run.
- **The SNDR stretch row was lost at ff.** After the stress repairs of the switch, the drivers
  and the comparator, the CI run of 2026-12-26 reads the least ff sample at 58.57 dB (4 of the
  30 samples below 59 dB; tt 60.45 dB, ss 60.90 dB), so the stretch row of 59 dB is missed and
  listed in signoff/pending; the binding 56 dB row holds by 2.6 dB. The trade is the offset's
  margin (the 120/1 um pair) and the devices' 1.95 V rating over whole conversions, which we keep.
  Which of the stress repairs cost the 0.5 dB after the pair's 0.35 dB was not separated.
- **The settling run drove the plate below ground.** Held from t = 0 with a 10 Gohm resistor to
  1.2 V, the plate's DC level at ff came from the switch's leakage, not the resistor, and the
  steps drove it to -0.15 V. The forward-biased junctions then looked like a 16 ns time constant.
  Fix: the plate tracks 1.2 V after the bootstrap capacitor has charged, and is then held (a
  plate held from t = 0 with SAMPLE high did not track, since the bootstrap needs a hold first).
  Every group is then within 2 uV at the decision at ff.
- **The block runs took 110 s a sample.** Five switch copies with their drivers and arrays, and a
  reset of the whole netlist before each operating point, made the model bench cost about
  55 core-minutes over its 30 samples. Fix: each switch copy holds one MIM capacitor as large as
  the array, the operating points are moved with `alter` on plain sources, and the trip-point and
  settling transients use 0.1 ns steps (the same trip points within 0.02 mV): about 60 s.
- **The hold pedestal against input held the switches' mismatch.** Five switch copies, one at
  each input level, gave a pedestal that jumped by up to 0.7 mV from level to level, differently
  in every sample (-2.0, -2.5, -2.1, -1.8, -2.5 mV in one tt sample); the model took it for
  sampling distortion, up to 0.38 mV of share and about 1 dB of SNDR in some samples (the CI run of
  2026-12-25). Cause: each copy draws its own mismatch. Fix: one switch takes the five levels in
  turn: -2.42 to -2.56 mV in the same sample, smooth against input, a share of 0.03 mV.
- **Missing codes at the ends of the ramp.** Every ss sample read one or two missing codes and an
  INL up to 2.4 LSB from the model's ramp histogram. Cause: the ramp ended at +-1.01 VREF, inside
  the full scale of about 1.02 VREF that the parasitic leaves, so the last codes were never hit.
  Fix: the ramp spans +-1.05 VREF; the same samples read no missing code and an INL of 0.3 LSB.
- **A test timed the model in seconds.** The model's tests held one 4096-conversion record to
  5 s of wall time; it failed at 6.7 s with the machine loaded (`make unit`, 2026-12-25). Cause:
  a limit in seconds depends on the load, and the project holds limits by count. Fix: the test
  was removed, and the command-line test in its place checks what the record prints (sndr_db and
  dnl_max_lsb). The record's time is in the bench list instead.
- **Noise runs made no plot.** The comparator run's `.save` line also limited `.noise`, which then
  saved nothing; and a noise run's spectra are in the plot before its current one. Fix: no
  `.save` in that run, and `setplot previous`.
- **The MSB step takes the plate below ground.** The wake waveform (tt) shows the P plate falling
  to -0.38 V for about 2 ns when B8 steps, before it settles near 0 V, because the bottom plates
  of the groups that stay at VREF are dragged down with it through their drivers. The comparator's
  pair gates then see 2.2 V to their bulk for that time, above the 1.8 V devices' rating, and the
  switch's junctions conduct a little. No row sees it. The codes are right at every corner
  (dc8), and the settling run (from 1.2 V) does not show it; a slower B8 edge would trade some of
  the 14 ns of dac_settle's margin for it. Open.

## Crossings

Run once, outside CI, on the schematic (the comparator schematic too), with
`signoff sim signoff/zanrailsar.toml BENCH --corner ss --at temp=105 --at vdd=1.7` (slow and hot)
and `--corner ff --at temp=-40 --at vdd=1.7` (fast and cold at low supply; VDDD also 1.7 V for
the converter benches), 2026-12-25. Nothing stopped working and every row held:

| bench | figure | ss, 105 C, 1.7 V | ff, -40 C, 1.7 V | limit |
|---|---|---|---|---|
| bias_start | settling to 2% | 75.5 ns | 57.8 ns | 500 ns |
| bias_loop | peak loop gain | -6.82 dB | -6.47 dB | -1 dB |
| tgate_ron | tau spread; first track | 0.239 ns; 42.3 ns | 0.107 ns; 26.4 ns | 0.4 ns; 312.5 ns |
| tgate_leak | off-current | 0.43 nA | 0.002 nA | 5 nA |
| tgate_stress | switch_stress_v | 1.899 V | 1.848 V | 1.95 V |
| hold_step | sampling_hd3_dbc | -127.5 dBc | -109.3 dBc | -67 dBc |
| dac_settle | B8 to 1/8 LSB; VREF least | 14.9 ns; 1.136 V | 8.3 ns; 1.126 V | 28 ns |
| preamp_ac | least gain; gain at LCLK | 38.7; 13.6 | 43.2; 24.7 | 10; 10 |
| comparator | decision time | 2.24 ns | 1.37 ns | 20 ns |
| comparator_memory | memory_mv | 0.0031 mV | 0.0010 mV | 0.29 mV |
| wake | EN to the first right code | 1.2193 us | 1.2193 us | 2 us |
| dc8 | error from the best line; from the ideal line | 0.94 LSB; 5.97 LSB | 0.51 LSB; 1.97 LSB | 1 LSB (tt); 24 LSB |

preamp_ac's time constant there is 38.6 ns and 37.7 ns, unmet as at every corner (preamp notes).

After the comparator's repairs (review R25) and the stress repairs of the latch and the preamp's
power-down, preamp_ac and comparator_memory were run again at both crossings on the extracted
comparator (`signoff sim signoff/zanrailsar.toml BENCH --corner ss --at temp=105 --at vdd=1.7`
and `--corner ff --at temp=-40 --at vdd=1.7`, 2026-12-26):

| figure | ss, 105 C, 1.7 V | ff, -40 C, 1.7 V | limit |
|---|---|---|---|
| preamp_gain_lclk | 15.26 | 22.56 | 10 |
| least gain over 0-0.65 V | 28.13 | 31.53 | 10 |
| time constant | 34.5 ns | 28.8 ns | 2.5 ns (pending) |
| preamp supply current | 36.3 uA | 47.8 uA | 40 uA at tt only |
| comparator_memory | 0.0187 mV | | 0.29 mV |

The preamp draws 47.8 uA at ff, -40 C, above the 40 uA that its row holds at tt. Both that row
and the converter's power row are judged at tt, so nothing fails, but the current's spread over
the corners was not broken down.

The timing assumes a CLK duty cycle of 50 %. The gain at LCLK with the high half at 45 % of the
period, read in copies of the preamp_ac deck, is 12.5 at ss 105 C and 12.8 at ss; at 40 % it
falls to 10.3 at ss 105 C. The datasheet therefore asks for 45-55 %.
The bias with its resistor at the corner opposite to its transistors was run by hand: the run.sp
that signoff wrote for ss and ff, with the kit's res_low (ss) or res_high (ff) parameter and
rescap files swapped in, run by ngspice with signoff's .spiceinit. ss transistors with low
resistors: bias_start 68.0 ns, 4.44 uA, bias_loop -6.38 dB; ff transistors with high resistors:
56.8 ns, 4.73 uA, -7.00 dB.
