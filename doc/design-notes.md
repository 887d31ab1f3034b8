# zanrailsar: design notes

Each note: what failed, its cause, its fix. Figures name the bench and corner that made them
(`signoff sim signoff/zanrailsar.toml BENCH --corner C`, schematic, 2026-12-25).

## Sampling switch (tgate)

1. **pfet_01v8_lvt at L = 0.15 um does not simulate.** ngspice finds no model bin: the kit's
   least length for pfet_01v8_lvt is 0.35 um. The switch PMOS is drawn at 0.35 um, which costs
   gate and junction on the top plate for the same conductance.
2. **Hot leakage of the switch NMOS (second review of the plan, case 1).** With the NMOS at
   L = 0.15 um, tgate_leak at ff (105 C) read 17.8 nA from a 1.2 V input into a top plate at 0 V,
   against the 5 nA that 1/8 LSB of droop in 700 ns on 12.3 pF allows (1 mV over a conversion,
   a distortion since only the side with the high input leaks). Cause: short-channel leakage of
   the lvt device with its gate at VSS. Fix: L = 0.25 um (W kept): 1.9 nA at ff; 0.35 and
   0.5 um gave no further gain (2.4 and 2.2 nA; the remainder was not split between junction and
   PMOS leakage). The project
   row switch_leakage holds it at ff.
3. **On-resistance spread at ss (open).** A plain lvt transmission gate with W = 32/240 um reads
   tau spread 0.29 ns at tt but 0.99 ns at ss (tgate_ron), against 0.4 ns: at -40 C and 1.7 V
   both devices are weak near 0.8 V (NMOS body effect, PMOS |Vt| 0.52 V plus body). Widening
   moves the hump but not its ratio, and adds Cp. Listed in signoff/pending (switch_tau_spread);
   the likely fix is a bootstrapped NMOS switch.

## DAC and drivers

4. **Drivers too slow at ss.** The first sizing gave equal NMOS and PMOS conductance; dac_settle
   read 14.5 ns for B8 at ss. Cause: monotonic switching only ever moves a group from VREF to
   VSS during conversion, so the NMOS alone sets the speed, and it was the smaller device.
   Fix: NMOS of B8 16 um (was 4 um), halving down the groups: 12.7 ns at ss, 9.7 ns at tt
   (the rest is the 50 ohm reference and the array's own coupling).
5. **Full scale (second review of the plan, case 2).** With all bottom plates at VREF while
   tracking, full scale is VREF * Cs / (Cs + Cp): with Cp of 11 units (0.25 pF, read from the
   MSB step in the converter at tt, 587 mV for 256 units) it is 1.175 V, inside the required
   +-1.2 V. (That Cp was read in a development run of the converter at tt, +0.3 V input, whose
   deck is not kept.) Fix: group B4 (16 units) tracks the input while sampling and goes to VREF after hold;
   full scale VREF * Cs / (Cs + Cp - 16 Cu), about 1.21 V at that Cp. B4 + B3 (24 units) was the
   first choice; with the measured Cp it would give 1.23 V, a larger gain error, so B4 alone
   is kept. The dc8 inputs at +-1.18 V hold it: a clipping converter misses function_tt there.

## Bias

6. **Start-up never let go.** The start-up sense node sat at 0.62 V in steady state: its pull-up
   (0.42/8 um PMOS) nearly matched the pull-down (a 2/1 um copy of the loop current), so the
   start-up device kept feeding the loop and the current crept for microseconds. Fix: pull-up
   0.42/20 um, sense 4/1 um: the node sits at 15 mV, and bias_start settles in 60 ns at tt,
   76 ns at ss, 49 ns at ff.
7. **A settle time of 717 ns from a current that had settled in 60 ns.** The trapezoidal
   integrator rang on the bias line's capacitors, and the 2% band was crossed by that ringing
   late in the run. Fix: the benches integrate with gear.
8. **Loop gain read -0.24 dB.** The bias_loop bench closed the loop for DC with 1 kH, which is
   6 kohm at 1 Hz against a node of about 20 kohm: the loop was not open. With 1 GH the loop
   reads -6.7 dB at every corner, near the 1 / (1 + gm R) of the beta multiplier.

## Preamp and latch

9. **No gain at input common mode 0 V.** With the pair at 180/0.5 um, preamp_ac read a gain of
   1.9 at 0 V (tt): the pair's source sat at 0.60 V and the outputs at 0.53 V, so the pair was in
   triode. Fix: the same area as 90/1 um (higher Vsg, half the drain junction and overlap):
   gain 4.7 at 0 V (ratio 0.8), and 5.7 at 0 V, 7.1 at 0.6 V at tt with crossed-mirror ratio
   0.85. Still open against the plan's gain of 10 and tau of 2.5 ns (tau 5.1 ns at tt, 6.1 ns at
   ss): by estimate, the offset-sized NMOS loads put about 150 fF on each output. At ff the gain at 0 V is 1.6 (the pair's |Vt| is lowest hot). Listed
   in signoff/pending.
10. **Preamp current read 89 uA.** The latch's SR hold took its symmetric, metastable operating
    point in .op, and its output buffers conducted. Fix: the AC bench sets the hold's nodes; the
    preamp itself draws 31 uA at tt.
11. **A wrong decision inside the converter.** In the first converter run (tt, +0.3 V input) the
    comparator decided a 0.49 mV residue the wrong way, though the same inputs replayed into the
    comparator alone decided right. Cause: the latch's PMOS pair ran at a high overdrive (its
    tail 4/0.35 um fully on), so a 3 mV input to the latch built only 8 mV between x1 and x2 by the
    regeneration threshold, within reach of the kickback's asymmetry. Fix: tail 0.5/0.35 um:
    28 mV in the same replay; decision time 1.0 ns at tt, 1.4 ns at ss (1.46 and 1.94 ns after
    the larger pair of note 15).

## Benches

12. **The offset search lost its bracket.** ngspice opens a new plot for each tran, and a vector
    made in one plot is not found from the next, so the search's bounds vanished after the first
    trial. Fix: values kept across trials are string variables.

## Power-down

13. **7.5 uA on VDDA in power-down at ff (row: 5 uA).** The powerdown bench (ff, 105 C) read
    7.47 uA. Cause, found block by block with each block's power-down inputs: the gate-logic
    PMOS of the blocks (switch gate inverters, driver buffers, the latch's hold and buffers) were
    pfet_01v8 at L = 0.15 um, which leaks 92 nA/um with its gate at its source at ff, 105 C; and
    the latch's lvt tail, off with its gate at VDDA, leaked 0.3 uA (pfet_01v8_lvt at L = 0.35 um:
    642 nA/um). Fix: those PMOS are pfet_01v8_hvt (0.25 nA/um), as in the kit's logic cells, and
    the latch tail is a pfet_01v8 1/0.35 um. The blocks alone then draw about 8 nA at ff.

## The converter in ngspice

14. **No code at ss and ff.** The first converter runs at ss and ff printed no DRDY. At ss the
    power-down flip-flop (dfstp_1, D tied low) never cleared and the synchroniser never
    released the logic; at ff the cycle counter took an eleventh decision. The logic alone did
    the same, and each cell alone worked; the outcome changed with the time step (right at a
    0.2 ns maximum step, wrong at 1 ns, wrong another way with trapezoidal integration). Cause:
    ngspice's default charge tolerance for step control, 1e-14 C, is more than the whole charge
    of a logic cell's internal node (a few fF at 1.8 V), so the step control never looked at
    those nodes. Fix: the converter benches set chgtol = 1e-15 C: the logic alone is then right
    at ss, tt and ff, with the same timing as at a 0.2 ns step. The cost is run time.

## Offset

15. **Offset sigma 2.62 mV over 30 samples at tt (row: 2 mV; open).** The offset bench with
    mismatch (`signoff sim signoff/zanrailsar.toml offset --corner tt --samples 30`) read 2.62 mV
    with the latch pair at 8/0.5 um. Cause, by estimate: the latch pair's 7.7 mV divided by a
    preamp gain of only 5.7 at common mode 0 V adds about 1.35 mV to the preamp pair's planned
    1.6 mV and its loads' share. Fix tried: latch pair 16/1 um: 2.44 mV. Still unmet; what remains
    is the preamp's own pair and loads and its low gain at 0 V (listed in signoff/pending).
