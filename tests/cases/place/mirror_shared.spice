* reference of two fingers, one output of four: sources can be shared
.subckt mirror_shared REF OUT VSS
xr REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2
xo OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4
.ends mirror_shared
