* cross-coupled pair, an inverter on each side and a clock inverter
.subckt latch_core CLK X1 X2 Y1 Y2 VSS
xc CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
xa X1 X2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
xb X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
xi1 Y1 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
xr1 X1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
xr2 X2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
xi2 Y2 X2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends latch_core
