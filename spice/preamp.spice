* preamp: comparator preamplifier. The published fully differential amplifier (an n-type tail
* mirror, two identically sized p-type mirror loads and a differential pair, in 65 nm; see the
* specification's Reference) carried to SKY130 with its polarity flipped, because monotonic
* switching pulls the input common mode toward VSS: PMOS input pair, PMOS tail mirror, and two
* matched NMOS mirror loads. Each load mirror has its reference (diode) on one output and its
* output device on the other: the diode sets the output common mode (no CMFB loop), the crossed
* mirror output cancels 0.85 of the diode's conductance, so gain = gm_pair / (gm_d - gm_x),
* about 6.7 gm_pair / gm_d, with the ratio fixed by geometry at every corner.
*   OUTP - OUTN = +A (INP - INN). PD = 1: tail mirror gate pulled to VDDA, no current.
* Budget (plan): <= 40 uA; gain >= 10 over input common mode 0-0.65 V; tau <= 2.5 ns at ss;
* pair offset sigma 1.6 mV.
.subckt preamp INP INN OUTP OUTN IBIAS PD VDDA VSS
* PD inverter: pdb low while PD is high
xpip pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail mirror: reference diode takes IBIAS (4.5 uA at tt, sunk by the bias); tail = 6 copies, 27 uA.
* L = 1 um for output resistance (common-mode rejection); W = 4 um keeps Vov near 0.2 V so the
* tail keeps 0.3 V of Vsd at input common mode 0.6 V, ss, 1.7 V
xtr IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down clamp on the mirror gate line
xpc IBIAS pdb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: pfet_01v8_lvt, bulk at VDDA (body effect lifts |Vt| at low common mode, where the
* drains have least room). 90 x 1 um = 90 um2 a device: 10.89 mV um / sqrt(90) = 1.15 mV a
* device, 1.6 mV for the pair. L = 1 um rather than 0.5 um at the same area: half the drain
* junction and Miller overlap on the outputs, and a higher Vsg, which keeps the pair saturated
* at input common mode 0 V (preamp_ac at tt, gain at 0 V with crossed ratio 0.8: 1.9 with
* 180 x 0.5 um, 4.7 with 90 x 1 um; 5.7 with this ratio of 0.85). About 13.5 uA
* a side at tt: weak to moderate inversion. 15 fingers of 6 um.
* The INP device's drain is OUTN (its current falls as INP rises).
xpa OUTN INP tail VDDA sky130_fd_pr__pfet_01v8_lvt W=90 L=1 nf=15 ad=13.92 as=13.92 pd=100.6 ps=100.6
xpb OUTP INN tail VDDA sky130_fd_pr__pfet_01v8_lvt W=90 L=1 nf=15 ad=13.92 as=13.92 pd=100.6 ps=100.6
* load mirrors (nfet_01v8_lvt: the output common mode, one Vgs in moderate inversion, about
* 0.5 V, leaves the pair Vsd at input common mode 0 V). Reference (diode) 10/1, crossed output
* 8.5/1: gm_x / gm_d = 0.85. L = 1 um and 10 um2: their offset, referred to the input through
* gm_n / gm_pair, stays under the pair's; the price is output capacitance (tau, preamp_ac).
xda OUTN OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xxa OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8.5 L=1 nf=2 ad=1.233 as=2.465 pd=9.08 ps=18.16
xdb OUTP OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xxb OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8.5 L=1 nf=2 ad=1.233 as=2.465 pd=9.08 ps=18.16
.ends preamp
