* two cross-coupled pairs: the second is split about the first
.subckt two_pairs X1 X2 Q QB VSS
xa X1 X2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
xb X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
xc Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
xd QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends two_pairs
