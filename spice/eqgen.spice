.subckt eqgen EQR EQ VDDA VSS

* INPUT BUFFER
* The logic's EQR output overshoots VDDA by 0.06 V at ff on its own edges. The input carries a
* gate capacitor for its high state.
xk0n VSS EQR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p eqrb EQR VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n eqrb EQR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p eqrd eqrb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n eqrd eqrb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EQR's edge from the logic throws eqrb, and eqrb's edge throws eqrd, 0.07 V past VDDA at ff.
* Gate capacitors load both nodes, an NMOS for the high state and a PMOS for the low.
xk1n VSS eqrb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1p VDDA eqrb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2n VSS eqrd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2p VDDA eqrd VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RC DELAY
* The delay node is cleared through its own switch while EQR is low, so every pulse starts
* from VSS whatever the low time before it. EQ ends 13.4 ns after the CLK edge at ss (9.8 ns at
* tt, 8.1 ns at ff), after the MSB step has settled to 1/8 LSB (11.8 ns at ss). 80 um in place
* of 90 um takes back the delay that the input buffer's gate capacitors add.
xrd eqrd delay VSS sky130_fd_pr__res_high_po w=0.69 l=80
xcd delay VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12
xclr delay eqrb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD
* The first stage is long: the delay node crosses slowly, and L = 0.5 um keeps its crowbar
* current small. open stays high until the delay node passes the threshold.
xtp dlyb delay VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn dlyb delay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp dly dlyb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn dly dlyb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup open dly VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xun open dly VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PULSE
xap eqb eqrd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp eqb open VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan eqb eqrd mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn mid open VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop EQ eqb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon EQ eqb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eqrd's edge threw the small eqb 0.08 V past VDDA at ff. A gate capacitor for each state loads it.
xkn VSS eqb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp VDDA eqb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends eqgen
