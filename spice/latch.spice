.subckt latch INP INN LCLK OUTP OUTN VDDA VSS

* CLOCK
xcip lclkb LCLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lclkb's 0.2 ns fall released the reset switches before the tail lifted x1 and x2, and threw
* both to -0.055 V at ff. A weak pull-down and the gate capacitor slow the fall, so the tail is
* on before the reset lets go. The capacitor holds lclkb low against the output buffer's edges.
xcin lclkb LCLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkc VDDA lclkb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* Weak on purpose: the pair then runs at low overdrive, where its gm / I and the latch's
* resolution are highest. Not lvt, because an lvt tail leaks 0.3 uA at ff, 105 C in power-down.
xmt ns lclkb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ns rests near VSS after the reset, and lclkb's fall at LCLK threw it to -0.22 V at ff (2.12 V
* across xmt). The gate capacitor, inverted while ns is low, holds it within 0.04 V of VSS and
* adds 0.5-0.9 ns to the decision time.
xkt VDDA ns VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* INPUT PAIR
* 8/0.5 lvt, about 5.4 mV sigma a device, near 0.5 mV at the input behind the extracted preamp's
* gain of 13.6 (estimate). At 16/1 its channel charge, emptied into the preamp outputs as the
* reset pulls ns, a1 and a2 down, threw both outputs to -0.18 V at ff while EQ was high: 2.08 V
* across the equaliser. A quarter of the gate area keeps them above -0.01 V.
xm1 a1 INP ns VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm2 a2 INN ns VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* REGENERATION
xm3 x1 x2 a1 VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 x2 x1 a2 VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 x1 x2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
xr1 x1 lclkb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 x2 lclkb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 a1 lclkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 a2 lclkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SET AND RESET
* The weak long NMOS lifts the threshold above the level that both x nodes reach together before
* they split, so set and reset are never asserted at once.
xi1p x1b x1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n x1b x1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p x2b x2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR HOLD
xq1p q x2b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2p q qb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1n q x2b qm VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2n qm qb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p qb x1b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p qb q VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n qb x1b qbm VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n qbm q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qm and qbm float between the stacked NMOS, and the falling edge of qb or q threw them to
* -0.08 V at ff. A PMOS gate capacitor each, inverted while the node is low, holds them.
xkq VDDA qm VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkb VDDA qbm VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* As the hold flips, the rising output kicks the other 0.04 V past VDDA before it falls, and
* the fast edges kick o1, o2 and the stack nodes. A gate capacitor on each output slows them.
xkqn VSS q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbn VSS qb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT BUFFERS
xo1p o1 q VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n o1 q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p OUTP o1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n OUTP o1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3p o2 qb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3n o2 qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo4p OUTN o2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo4n OUTN o2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends latch
