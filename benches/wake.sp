wake: from EN in the power-down state to the first right code
* The MSB decision, the earliest after EN, has only 10.5 mV of overdrive, so a comparator whose
* bias has not settled shows as a code 5 LSB off.
.param vd = 0.0105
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
* EN low for 1 us: the power-down state reached by simulation, not by initial conditions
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

.save v(clk) v(en) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(sample) v(xcore.topp) v(xcore.topn) v(xcore.ibias)
.control
set num_threads=1
tran 1n 6.3u

* WAVEFORMS
* For the datasheet's wake plot (make doc/wake.png); the figures below do not read them
wrdata wake_waves.txt v(en) v(sample) v(drdy) v(xcore.topp) v(xcore.topn) v(xcore.ibias)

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
