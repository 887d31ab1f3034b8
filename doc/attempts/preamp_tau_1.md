# preamp_tau, attempt 1: smaller load mirrors

The row asks for a preamp time constant of at most 2.5 ns at ss with a gain of at least 10, within
40 uA at tt. A gain of 10 in 2.5 ns needs a gain-bandwidth (gm / Cout) of 637 MHz at ss, where the
pair gives 0.195 mS at 9.6 uA a side; the preamp as drawn reaches 170-200 MHz.

Change: The diode loads 10/1 um and the crossed loads 8.5/1 um (nfet_01v8_lvt) were cut to 2/1 and 1.7/1 um, everything else as drawn.

Run: an exploration copy of the preamp_ac bench at ss (the deck that
`signoff sim signoff/zanrailsar.toml preamp_ac --corner ss` writes, with the preamp rebuilt from
the sizes above; with the committed sizes it reproduces the bench within 5%: 48.0 and 38.4 ns
against 50.6 and 39.6 ns at common mode 0 V), 2026-12-25. The copy is not kept.

| figure at ss | gain over common mode 0-0.65 V | time constant | gain-bandwidth |
|---|---|---|---|
| attempt 1 | 53-61 | 24-29 ns | 324-349 MHz |
| committed | 50.6 | 46.5 ns | 170-200 MHz |

Why it falls short: The loads were nearly half of the output capacitance; the rest (the latch pair's gates, the pair's own overlap and junctions, the bleed sinks' drains) stays, so the time constant only halves.

Since this attempt the preamp was resized for offset and gain at the latch clock (pair 120/1 um, loads 5/0.5 and 4.25/0.5 um; design notes, offset and comparator layout). Its time constant at ss now reads 43.4 ns extracted (`signoff sim signoff/zanrailsar.toml preamp_ac --corner ss`, 2026-12-26), still far from 2.5 ns for the reason above.
