* sar_adc: the converter, the level above the leaf cells (included by decks, never listed as a
* cell). It needs the comparator level and the control logic's cell netlist (built by make).
* Estimated wire loads of the schematic: 60 fF on each top plate, 20 fF on the bias line.
*   VINP, VINN: 0-1.2 V each, full scale +-1.2 V differential about 0.6 V; VREF 1.2 V.
*   DOUT9..DOUT0 offset binary (512 is 0 V); DRDY one CLK cycle high with each new code.
.subckt sar_adc VINP VINN VREF CLK EN DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DRDY VDDA VDDD VSS
* sampling switches (top plates)
xswp VINP TOPP SAMPLE VDDA VSS tgate
xswn VINN TOPN SAMPLE VDDA VSS tgate
* DAC arrays and their drivers; B4/B3 of each side track that side's input while sampling
xarp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD cdac_array
xarn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND cdac_array
xdrp D_P8 D_P7 D_P6 D_P5 D_P4 D_P3 D_P2 D_P1 D_P0 VINP SAMPLE
+ BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD VREF VDDA VSS cdac_drv
xdrn D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2 D_N1 D_N0 VINN SAMPLE
+ BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VREF VDDA VSS cdac_drv
* comparator (OUTP high when TOPP is above TOPN) and its bias
xcmp TOPP TOPN LCLK PD IBIAS CMPP CMPN VDDA VSS comparator
xbias EN IBIAS VDDA VSS bias
* control logic, sky130_fd_sc_hd cells on VDDD
xlog CLK EN CMPP SAMPLE LCLK EQR PD D_P8 D_P7 D_P6 D_P5 D_P4 D_P3 D_P2 D_P1 D_P0
+ D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2 D_N1 D_N0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDDD VSS sar_ctrl
* estimated wire loads
cwtp TOPP VSS 60f
cwtn TOPN VSS 60f
cwib IBIAS VSS 20f
.ends sar_adc
