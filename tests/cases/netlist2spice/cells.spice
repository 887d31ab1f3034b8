* Two cells written in the kit's cell-file format, for the converter's tests.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.26 as=0.26 pd=2.52 ps=2.52
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1# A Y VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends
