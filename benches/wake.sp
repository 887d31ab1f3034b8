wake: wake-up, from the power-down state to the first right code (plan's review, R12 and R13)
* The whole converter, its analog (sar_core) as transistors and its control logic as RTL. EN is low
* for the first 1 us of the transient (the power-down state reached by simulation: bias at zero
* current, preamp tail off), then rises with a 1 ns edge through 50 ohm; the bias, switches and
* logic start from there.
* Input +10.5 mV differential (4.5 LSB above the mid-scale transition, ideal code 516.5) about
* 0.6 V through 50 ohm throughout: the MSB decision, the earliest after EN, has only 10.5 mV of
* overdrive, so a comparator whose bias has not settled shows as a code 5 LSB off.
* Prints vin_v, and code_1..code_5 with t_drdy_1..t_drdy_5 (us from EN crossing VDDD/2, each
* DRDY's rising edge); benches/wake.py prints t_wake_us: the first code within 1 LSB of the
* median of the last three, only if that median lies within 24 LSB of the ideal code.
.param vd = 0.0105
* Integration: gear (no trapezoidal ringing on the supply and bias currents); chgtol 1e-15 C,
* below the default 1e-14 C, which exceeds the whole charge of a kit cell's internal node, so that
* the step control sees those nodes: at the default, flip-flops of the logic as cells mis-captured
* at ss and ff (a stuck power-down flop, an eleventh decision).
.option method=gear klu chgtol=1e-15
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* reference: 1.2 V through 50 ohm, nothing else
vref vref_s 0 1.2
rref vref_s vref 50
* clock: 16 MHz, VDDD levels, 1 ns edges, 50 ohm
vclk clk_s 0 pulse(0 {vddd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 1u 0 1.001u {vddd})
ren en_s en 50
vip vinp_s 0 {0.6+vd/2}
vin vinn_s 0 {0.6-vd/2}
rip vinp_s vinp 50
rin vinn_s vinn 50
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_adc.spice
xcore vinp vinn vref en sample lclk eqr pd dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4
+ dn3 dn2 dn1 dn0 cmpp vdda 0 sar_core

* CONTROL LOGIC AS RTL
* rtl/sar_ctrl.sv runs in Icarus through d_cosim (build/logic/sar_ctrl.vvp, built by make) in place
* of its kit cells as transistors, which made this bench take 12-20 minutes a corner, too long for
* CI. The power and powerdown benches keep the cells.
* Until the first CLK edge the RTL's flops are unknown and d_cosim holds its outputs at 0. That
* edge resets them, EN being low, and EQR, behind a falling-edge flop, is unknown until the first
* falling edge. The bridges send unknown as 0, the reset level of every line but PD, so PD is low
* for the first 32 ns, while the bias and with it the preamp tail are off.
* The 0.3 ns output delay stands for a kit flip-flop's clock-to-output.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"] delay=0.3n
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.2n t_fall=0.2n

* inputs, CMPP loaded by a kit buffer's input as it was by the cells
xbcmp cmpp 0 0 vddd vddd cmpp_b sky130_fd_sc_hd__buf_2
ain [clk en cmpp_b] [clk_d en_d cmpp_d] logic_in
actrl [clk_d en_d cmpp_d] [sample_d lclk_d eqr_d pd_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d
+ dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d] ctrl

* outputs, each line into the analog through a kit buffer on VDDD
aout [sample_d lclk_d eqr_d pd_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d
+ dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [sample_b lclk_b eqr_b pd_b dp8_b dp7_b dp6_b dp5_b dp4_b dp3_b dp2_b dp1_b dp0_b dn8_b dn7_b
+ dn6_b dn5_b dn4_b dn3_b dn2_b dn1_b dn0_b] logic_out
xbsample sample_b 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xblclk lclk_b 0 0 vddd vddd lclk sky130_fd_sc_hd__buf_2
xbeqr eqr_b 0 0 vddd vddd eqr sky130_fd_sc_hd__buf_2
xbpd pd_b 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
xbdp8 dp8_b 0 0 vddd vddd dp8 sky130_fd_sc_hd__buf_2
xbdp7 dp7_b 0 0 vddd vddd dp7 sky130_fd_sc_hd__buf_2
xbdp6 dp6_b 0 0 vddd vddd dp6 sky130_fd_sc_hd__buf_2
xbdp5 dp5_b 0 0 vddd vddd dp5 sky130_fd_sc_hd__buf_2
xbdp4 dp4_b 0 0 vddd vddd dp4 sky130_fd_sc_hd__buf_2
xbdp3 dp3_b 0 0 vddd vddd dp3 sky130_fd_sc_hd__buf_2
xbdp2 dp2_b 0 0 vddd vddd dp2 sky130_fd_sc_hd__buf_2
xbdp1 dp1_b 0 0 vddd vddd dp1 sky130_fd_sc_hd__buf_2
xbdp0 dp0_b 0 0 vddd vddd dp0 sky130_fd_sc_hd__buf_2
xbdn8 dn8_b 0 0 vddd vddd dn8 sky130_fd_sc_hd__buf_2
xbdn7 dn7_b 0 0 vddd vddd dn7 sky130_fd_sc_hd__buf_2
xbdn6 dn6_b 0 0 vddd vddd dn6 sky130_fd_sc_hd__buf_2
xbdn5 dn5_b 0 0 vddd vddd dn5 sky130_fd_sc_hd__buf_2
xbdn4 dn4_b 0 0 vddd vddd dn4 sky130_fd_sc_hd__buf_2
xbdn3 dn3_b 0 0 vddd vddd dn3 sky130_fd_sc_hd__buf_2
xbdn2 dn2_b 0 0 vddd vddd dn2 sky130_fd_sc_hd__buf_2
xbdn1 dn1_b 0 0 vddd vddd dn1 sky130_fd_sc_hd__buf_2
xbdn0 dn0_b 0 0 vddd vddd dn0 sky130_fd_sc_hd__buf_2
adout [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy] logic_out

.save v(clk) v(en) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.control
set num_threads=1
tran 1n 6.3u
let vh = vecmax(v(clk)) / 2
meas tran ten when v(en)=$&vh rise=1
echo "vin_v = 0.0105"
foreach k 1 2 3 4 5
  meas tran td when v(drdy)=$&vh rise=$k
  let tr = td + 20n
  let code = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    meas tran vb find v(d$b) at=$&tr
    if vb > $&vh
      let code = code + 2^$b
    end
  end
  let tw = (td - ten) * 1e6
  echo "code_$k = $&code"
  echo "t_drdy_$k = $&tw"
end
.endc
.end
