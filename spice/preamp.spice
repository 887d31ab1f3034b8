.subckt preamp INP INN OUTP OUTN IBIAS PD EQ VDDA VSS

* POWER-DOWN
* The drawn pdb couples 5 fF to PD. With only its own 20 fF, PD's 0.1 ns fall at wake threw it
* to -0.26 V (tt), which put 2.06 V across xpc. The gate capacitors add about 260 fF: the PMOS
* one holds pdb while it is low, the NMOS one while it is high.
xpip pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc IBIAS pdb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp VDDA pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xkn VSS pdb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* TAIL MIRROR
* Eight equal 4/1 units: the reference takes IBIAS, six make the tail, one feeds the bleed
* reference. Vov near 0.2 V leaves the tail 0.25 V at input common mode 0.65 V, ss, 1.7 V.
xtr IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb bleed IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* 120/1 lvt, 120 um2 a device for offset. The gate area is also what the top plates see change
* as a device turns off, which bends the converter's transfer (the model), so L stays at 1 um.
* The INP device drains into OUTN.
xpa OUTN INP tail VDDA sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48
xpb OUTP INN tail VDDA sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48

* LOAD MIRRORS
* Diode 5/0.5 on one output, crossed copy 4.25/0.5 on the other (ratio 0.85). They carry only the
* part of the pair current that the bleed leaves, so their Vgs stays low and the outputs sit
* low enough for the pair at input common mode 0 V. Short and narrow because their gates load
* the outputs, which the preamp charges between EQ and LCLK. At a tenth of the current their
* mismatch barely reaches the input.
xda OUTN OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xxa OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.25 L=0.5 nf=2 ad=0.6162 as=1.2325 pd=4.83 ps=9.66
xdb OUTP OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xxb OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.25 L=0.5 nf=2 ad=0.6162 as=1.2325 pd=4.83 ps=9.66

* BLEED
* Each output sinks three tail units against the pair's three, about 0.9 of the pair current
* once the sinks' lower Vds is counted. Their gm is close to the pair's, so their mismatch
* reaches the input almost in full: 72 um2 a sink keeps it to 0.38 mV.
xnb bleed bleed VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsa OUTP bleed VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xsb OUTN bleed VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* EQUALISATION
xeq OUTP EQ OUTN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends preamp
