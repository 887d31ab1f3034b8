* long-channel mirror with two outputs of twelve fingers
.subckt long_mirror REF OUTP OUTN VSS
xr REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=3 nf=4
xa OUTP REF VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=3 nf=12
xb OUTN REF VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=3 nf=12
.ends long_mirror
