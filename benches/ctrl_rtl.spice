.subckt ctrl_rtl CLK EN CMPP SAMPLE LCLK EQR PD DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY VDDD VSS

* Needs the models ctrl (d_cosim on build/logic/sar_ctrl.vvp), logic_in and logic_out from the
* deck, which alone can name the project's root. The RTL resets its flops at time 0, EN being
* low; logic_out sends any unknown as 0.

* inputs, CMPP loaded by a kit buffer's input as it was by the cells
xbcmp cmpp VSS VSS VDDD VDDD cmpp_b sky130_fd_sc_hd__buf_2
ain [clk en cmpp_b] [clk_d en_d cmpp_d] logic_in
actrl [clk_d en_d cmpp_d] [sample_d lclk_d eqr_d pd_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d
+ dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d] ctrl

* outputs, each line into the analog through a kit buffer on VDDD
aout [sample_d lclk_d eqr_d pd_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d
+ dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [sample_b lclk_b eqr_b pd_b dp8_b dp7_b dp6_b dp5_b dp4_b dp3_b dp2_b dp1_b dp0_b dn8_b dn7_b
+ dn6_b dn5_b dn4_b dn3_b dn2_b dn1_b dn0_b] logic_out
xbsample sample_b VSS VSS VDDD VDDD sample sky130_fd_sc_hd__buf_2
xblclk lclk_b VSS VSS VDDD VDDD lclk sky130_fd_sc_hd__buf_2
xbeqr eqr_b VSS VSS VDDD VDDD eqr sky130_fd_sc_hd__buf_2
xbpd pd_b VSS VSS VDDD VDDD pd sky130_fd_sc_hd__buf_2
xbdp8 dp8_b VSS VSS VDDD VDDD dp8 sky130_fd_sc_hd__buf_2
xbdp7 dp7_b VSS VSS VDDD VDDD dp7 sky130_fd_sc_hd__buf_2
xbdp6 dp6_b VSS VSS VDDD VDDD dp6 sky130_fd_sc_hd__buf_2
xbdp5 dp5_b VSS VSS VDDD VDDD dp5 sky130_fd_sc_hd__buf_2
xbdp4 dp4_b VSS VSS VDDD VDDD dp4 sky130_fd_sc_hd__buf_2
xbdp3 dp3_b VSS VSS VDDD VDDD dp3 sky130_fd_sc_hd__buf_2
xbdp2 dp2_b VSS VSS VDDD VDDD dp2 sky130_fd_sc_hd__buf_2
xbdp1 dp1_b VSS VSS VDDD VDDD dp1 sky130_fd_sc_hd__buf_2
xbdp0 dp0_b VSS VSS VDDD VDDD dp0 sky130_fd_sc_hd__buf_2
xbdn8 dn8_b VSS VSS VDDD VDDD dn8 sky130_fd_sc_hd__buf_2
xbdn7 dn7_b VSS VSS VDDD VDDD dn7 sky130_fd_sc_hd__buf_2
xbdn6 dn6_b VSS VSS VDDD VDDD dn6 sky130_fd_sc_hd__buf_2
xbdn5 dn5_b VSS VSS VDDD VDDD dn5 sky130_fd_sc_hd__buf_2
xbdn4 dn4_b VSS VSS VDDD VDDD dn4 sky130_fd_sc_hd__buf_2
xbdn3 dn3_b VSS VSS VDDD VDDD dn3 sky130_fd_sc_hd__buf_2
xbdn2 dn2_b VSS VSS VDDD VDDD dn2 sky130_fd_sc_hd__buf_2
xbdn1 dn1_b VSS VSS VDDD VDDD dn1 sky130_fd_sc_hd__buf_2
xbdn0 dn0_b VSS VSS VDDD VDDD dn0 sky130_fd_sc_hd__buf_2
adout [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy] logic_out
.ends ctrl_rtl
