* single-finger reference and outputs: no order lets every neighbour share a net
.subckt mirror_apart REF OUT1 OUT2 VSS
xr REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xo1 OUT1 REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xo2 OUT2 REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends mirror_apart
