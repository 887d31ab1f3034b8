* bias: beta-multiplier current reference for the preamp, with start-up gated by EN and
* power-down. IBIAS is an NMOS drain that sinks about 5 uA from the preamp's diode.
*   EN = 1: the loop runs; the start-up device pulls the PMOS gate line down only while the
*           loop current is low, and only through a series device on EN (plan's review, R11).
*   EN = 0: clamps hold every bias node at its off rail (na at VSS, pg at VDDA, x at VSS);
*           the start-up path is open, so nothing fights the clamps.
* Loop: M1 (diode) and M2 (4 x M1, source on R) share gate na; PMOS mirror M3 (diode on M2's
* branch) / M4. Moderate inversion: I = 2.5 uA a branch set by R (res_high_po, about 2 kohm/um
* at 0.69 um). Its positive loop gain, 1 / (1 + gm R) at DC, stays well below 0 dB.
* Supply: 2 x 2.5 uA loop + 5 uA out + <0.3 uA start-up sense = about 10.3 uA (budget 12 uA).
.subckt bias EN IBIAS VDDA VSS
* EN inverter (VDDA levels)
xeip enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xein enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* core: L = 1 um for output resistance and matching; M2 as four copies of M1 (own instances)
xm1 na na VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a pb na nr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b pb na nr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c pb na nr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d pb na nr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr nr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20
* PMOS mirror: M3 diode on M2's branch (gate line pb), M4 feeds M1
xm3 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 na pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output: 2 x M1 sinks 5 uA from the preamp's PMOS diode (two own instances)
xm5a IBIAS na VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b IBIAS na VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: x is pulled up weakly (long PMOS, on only with EN) and pulled down by a copy of
* the loop current (gate na); while the loop is off, x is high and MS pulls pb down through
* the series device MSE (gate EN), which turns the PMOS mirror on
xsp x enb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn x na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms pb x ns VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse ns EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down clamps (gate enb on NMOS, EN on PMOS): on only while EN is low
xcna na enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx x enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpb pb EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
