dc8: the converter on eight DC inputs at 1 MS/s
.include $ROOT/tests/cases/dc8/inputs.spice
* chgtol 1e-15 C, below the default 1e-14 C, which exceeds the whole charge of a kit cell's
* internal node: at the default, flip-flops of the logic as cells mis-captured at ss and ff.
.option method=gear klu chgtol=1e-15
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* reference: 1.2 V through 50 ohm, nothing else
vref vref_s 0 1.2
rref vref_s vref 50
* clock: 16 MHz, VDDD levels, 1 ns edges, 50 ohm
vclk clk_s 0 pulse(0 {vddd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 200n 0 201n {vddd})
ren en_s en 50
* each input changed about 100 ns after the hold before, so it is tracked for a whole track phase
vip vinp_s 0 pwl(0 {0.6+vd1/2} 882.1n {0.6+vd1/2} 883.1n {0.6+vd2/2} 1882.1n {0.6+vd2/2} 1883.1n {0.6+vd3/2} 2882.1n {0.6+vd3/2} 2883.1n {0.6+vd4/2} 3882.1n {0.6+vd4/2} 3883.1n {0.6+vd5/2} 4882.1n {0.6+vd5/2} 4883.1n {0.6+vd6/2} 5882.1n {0.6+vd6/2} 5883.1n {0.6+vd7/2} 6882.1n {0.6+vd7/2} 6883.1n {0.6+vd8/2})
vin vinn_s 0 pwl(0 {0.6-vd1/2} 882.1n {0.6-vd1/2} 883.1n {0.6-vd2/2} 1882.1n {0.6-vd2/2} 1883.1n {0.6-vd3/2} 2882.1n {0.6-vd3/2} 2883.1n {0.6-vd4/2} 3882.1n {0.6-vd4/2} 3883.1n {0.6-vd5/2} 4882.1n {0.6-vd5/2} 4883.1n {0.6-vd6/2} 5882.1n {0.6-vd6/2} 5883.1n {0.6-vd7/2} 6882.1n {0.6-vd7/2} 6883.1n {0.6-vd8/2})
rip vinp_s vinp 50
rin vinn_s vinn 50
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_adc.spice
xcore vinp vinn vref en sample lclk eqr pd dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4
+ dn3 dn2 dn1 dn0 cmpp vdda 0 sar_core

* CONTROL LOGIC AS RTL
* rtl/sar_ctrl.sv runs in Icarus through d_cosim (build/logic/sar_ctrl.vvp, built by make) in place
* of its kit cells as transistors, which made this bench take 12-29 minutes a corner, too long for
* CI. The power and powerdown benches keep the cells. The 0.3 ns output delay stands for a kit
* flip-flop's clock-to-output (an estimate, not characterised); logic_out sends unknown as 0
* (benches/ctrl_rtl.spice).
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"] delay=0.3n
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.2n t_fall=0.2n
.include $ROOT/benches/ctrl_rtl.spice
xlog clk en cmpp sample lclk eqr pd dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2
+ dn1 dn0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy vddd 0 ctrl_rtl

.save v(clk) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.control
set num_threads=1
tran 1n 8.5u
let vh = vecmax(v(clk)) / 2
foreach k 1 2 3 4 5 6 7 8
  meas tran td when v(drdy)=$&vh rise=$k
  let tr = td + 20n
  let code = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    meas tran vb find v(d$b) at=$&tr
    if vb > $&vh
      let code = code + 2^$b
    end
  end
  echo "code_$k = $&code"
end
.endc
.end
