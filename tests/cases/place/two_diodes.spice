* two diodes on one gate line, the wider second, and an output
.subckt two_diodes REF OUT VSS
xn REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xw REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1
xo OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends two_diodes
