.subckt sar_core VINP VINN VREF EN SAMPLE LCLK EQR PD D_P8 D_P7 D_P6 D_P5 D_P4 D_P3 D_P2 D_P1 D_P0
+ D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2 D_N1 D_N0 CMPP VDDA VSS

* SAMPLING SWITCHES
xswp VINP TOPP SAMPLE VDDA VSS tgate
xswn VINN TOPN SAMPLE VDDA VSS tgate

* DAC ARRAYS AND DRIVERS
* B4 of each side tracks that side's input while sampling
xarp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD cdac_array
xarn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND cdac_array
xdrp D_P8 D_P7 D_P6 D_P5 D_P4 D_P3 D_P2 D_P1 D_P0 VINP SAMPLE
+ BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD VREF VDDA VSS cdac_drv
xdrn D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2 D_N1 D_N0 VINN SAMPLE
+ BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VREF VDDA VSS cdac_drv

* COMPARATOR AND BIAS
* CMPP is high when TOPP is above TOPN
xeqg EQR EQ VDDA VSS eqgen
xcmp TOPP TOPN LCLK EQ PD IBIAS CMPP CMPN VDDA VSS comparator
xbias EN IBIAS VDDA VSS bias

* WIRE LOADS
* Estimates: 60 fF on each top plate, 20 fF on the bias line
cwtp TOPP VSS 60f
cwtn TOPN VSS 60f
cwib IBIAS VSS 20f
.ends sar_core

.subckt sar_adc VINP VINN VREF CLK EN DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DRDY VDDA VDDD VSS
xcore VINP VINN VREF EN SAMPLE LCLK EQR PD D_P8 D_P7 D_P6 D_P5 D_P4 D_P3 D_P2 D_P1 D_P0
+ D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2 D_N1 D_N0 CMPP VDDA VSS sar_core

* CONTROL LOGIC
* sky130_fd_sc_hd cells on VDDD, netlist built by make
xlog CLK EN CMPP SAMPLE LCLK EQR PD D_P8 D_P7 D_P6 D_P5 D_P4 D_P3 D_P2 D_P1 D_P0
+ D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2 D_N1 D_N0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDDD VSS sar_ctrl
.ends sar_adc
