* latch: StrongARM comparator latch with output hold. PMOS input, because the preamp's output
* common mode is one NMOS Vgs (about 0.45 V): a PMOS pair sees Vsg of about 1.2 V there.
*   LCLK = 0: reset; x1, x2 and the internal nodes pulled to VSS; the NAND latch holds.
*   LCLK = 1: evaluate; the side whose input is lower conducts more and its x node rises.
*   OUTP high <=> INP > INN (x2 rises, set via x2b). No static current in either phase.
* pfet_01v8_lvt for the pair and the cross pair: at ss (-40 C, 1.7 V) the 1.8 V PMOS (|Vt| 1.07 V)
* would leave too little overdrive at a 0.5 V input. Logic PMOS (clock inverter, hold, buffers)
* are pfet_01v8_hvt, as in the kit's cells: a 1.8 V PMOS at L = 0.15 um leaks 92 nA/um at ff.
.subckt latch INP INN LCLK OUTP OUTN VDDA VSS
* clock inverter: lclkb drives the tail (on when low) and the reset devices (on when high)
xcip lclkb LCLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcin lclkb LCLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: weak (pfet_01v8 1/0.35), so that the pair runs at a low overdrive, where its gm / I and
* so the latch's resolution is highest: an lvt 4/0.35 tail left a 3 mV input at the latch at
* 8 mV of x1 - x2 by the regeneration threshold, this one 27 mV (replayed converter input, tt).
* Not lvt: off in power-down with its gate at VDDA, an lvt tail leaks 0.3 uA at ff, 105 C.
xmt ns lclkb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: 16/1 lvt, 16 um2 a device: 10.89 mV um / 4 um = 2.7 mV a device, 3.9 mV for the
* pair, about 0.7 mV at the converter's input after the preamp's gain of 5.7 at common mode 0 V
* (8/0.5 gave an offset sigma of 2.62 mV over 30 samples, this 2.44 mV); no larger, for
* kickback onto the preamp outputs and their capacitance
xm1 a1 INP ns VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 a2 INN ns VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* cross-coupled PMOS and NMOS
xm3 x1 x2 a1 VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 x2 x1 a2 VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 x1 x2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: x1, x2, a1, a2 to VSS while LCLK is low
xr1 x1 lclkb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 x2 lclkb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 a1 lclkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 a2 lclkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* x1b, x2b: high in reset; the side that rises pulls its own low (active-low set / reset)
xi1p x1b x1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n x1b x1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p x2b x2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND SR hold: q = NAND(x2b, qb), qb = NAND(x1b, q)
xq1p q x2b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2p q qb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1n q x2b qm VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2n qm qb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p qb x1b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p qb q VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n qb x1b qbm VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n qbm q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output buffers, two inverters each, for the wire and the logic's input
xo1p o1 q VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n o1 q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p OUTP o1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n OUTP o1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3p o2 qb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3n o2 qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo4p OUTN o2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo4n OUTN o2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends latch
