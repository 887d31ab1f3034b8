.subckt bias EN IBIAS VDDA VSS
xcore EN IBIAS na na VDDA VSS bias_core
.ends bias

* The circuit. NA is M1's diode node; NAG is M2's gate. The cell joins them; the loop bench
* (bias_loop) instantiates the core alone to break the loop at M2's gate.
.subckt bias_core EN IBIAS NAG NA VDDA VSS
* EN inverter (VDDA levels)
xeip enb EN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xein enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* core: L = 1 um for output resistance and matching; M2 as four copies of M1 (own instances)
xm1 na na VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a pb NAG nr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b pb NAG nr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c pb NAG nr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d pb NAG nr VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 23 kohm: 2.3 uA a branch at tt, rising with temperature
xr nr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
* PMOS mirror: M3 diode on M2's branch (gate line pb), M4 feeds M1
xm3 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 na pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output: 2 x M1 sinks about 4.5 uA (tt) from the preamp's PMOS diode (two own instances)
xm5a IBIAS na VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b IBIAS na VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The start-up path pulls pb only through MSE on EN, so it never fights the power-down clamps.
* start-up: x is pulled up weakly (long PMOS, on only with EN) and pulled down by a copy of
* the loop current (gate na); while the loop is off, x is high and MS pulls pb down through
* the series device MSE (gate EN), which turns the PMOS mirror on
xsp x enb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn x na VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms pb x ns VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse ns EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down clamps (gate enb on NMOS, EN on PMOS): on only while EN is low
xcna na enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx x enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpb pb EN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_core
