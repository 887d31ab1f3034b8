* A cut-down sar_core for the model bench's tests: two arrays, one driver, the equalisation
* pulse generator and a wire load.
.subckt sar_core VINP VINN VREF EN SAMPLE LCLK EQR PD D_P8 D_P7 D_P6 D_P5 D_P4 D_P3 D_P2 D_P1 D_P0
+ D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2 D_N1 D_N0 CMPP VDDA VSS
xarp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD cdac_array
xarn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND cdac_array
xdrp D_P8 D_P7 D_P6 D_P5 D_P4 D_P3 D_P2 D_P1 D_P0 VINP SAMPLE
+ BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD VREF VDDA VSS cdac_drv
xeqg EQR EQ VDDA VSS eqgen
cwtp TOPP VSS 60f
.ends sar_core
