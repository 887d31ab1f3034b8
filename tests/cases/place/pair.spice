* pair of two fingers each on a common tail
.subckt pair INP INN OUTP OUTN TAIL VDDA
xa OUTN INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2
xb OUTP INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2
.ends pair
