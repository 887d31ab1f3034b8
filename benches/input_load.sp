input_load: the charge each input and VREF supply per conversion, and the kick at track start
* conversion 2 tracks a steady input, 3 and 4 a full-scale step
.param vd1 = 1.19
.param vd2 = 1.19
.param vd3 = -1.19
.param vd4 = 1.19
.option method=gear klu chgtol=1e-15
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* SOURCES
vref vref_s 0 1.2
rref vref_s vref 50
vclk clk_s 0 pulse(0 {vddd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 200n 0 201n {vddd})
ren en_s en 50
vip vinp_s 0 pwl(0 {0.6+vd1/2} 882.1n {0.6+vd1/2} 883.1n {0.6+vd2/2} 1882.1n {0.6+vd2/2}
+ 1883.1n {0.6+vd3/2} 2882.1n {0.6+vd3/2} 2883.1n {0.6+vd4/2})
vin vinn_s 0 pwl(0 {0.6-vd1/2} 882.1n {0.6-vd1/2} 883.1n {0.6-vd2/2} 1882.1n {0.6-vd2/2}
+ 1883.1n {0.6-vd3/2} 2882.1n {0.6-vd3/2} 2883.1n {0.6-vd4/2})
rip vinp_s vinp 50
rin vinn_s vinn 50

* CONVERTER
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_adc.spice
xcore vinp vinn vref en sample lclk eqr pd dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4
+ dn3 dn2 dn1 dn0 cmpp vdda 0 sar_core

* CONTROL LOGIC AS RTL
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"] delay=0.3n
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.2n t_fall=0.2n
.include $ROOT/benches/ctrl_rtl.spice
xlog clk en cmpp sample lclk eqr pd dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2
+ dn1 dn0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy vddd 0 ctrl_rtl

.save v(clk) v(sample) v(vinp) v(vinn) i(vip) i(vin) i(vref)
.control
set num_threads=1
tran 0.5n 4.3u
let vh = vecmax(v(clk)) / 2

* TRACK CHARGE AND KICK
* Each track runs from SAMPLE rising to 5 ns after it falls, when the B4 input switch is off.
let qmax = 0
let kmax = 0
let imax = 0
foreach k 2 3 4
  meas tran ts when v(sample)=$&vh rise=$k
  meas tran tf when v(sample)=$&vh fall=$k
  let te = tf + 5n
  meas tran qp integ i(vip) from=$&ts to=$&te
  meas tran qn integ i(vin) from=$&ts to=$&te
  let tk = ts + 20n
  meas tran ip max i(vip) from=$&ts to=$&tk
  meas tran ipn min i(vip) from=$&ts to=$&tk
  meas tran vp0 find v(vinp) at=$&ts
  meas tran vpmin min v(vinp) from=$&ts to=$&tk
  meas tran vpmax max v(vinp) from=$&ts to=$&tk
  let q = abs(qp)
  if abs(qn) > q
    let q = abs(qn)
  end
  let kick = vp0 - vpmin
  if vpmax - vp0 > kick
    let kick = vpmax - vp0
  end
  let ipk = abs(ip)
  if abs(ipn) > ipk
    let ipk = abs(ipn)
  end
  let qpc = q * 1e12
  let kmv = kick * 1e3
  let ima = ipk * 1e3
  echo "conversion $k: charge $&qpc pC, kick $&kmv mV, peak $&ima mA"
  if q > qmax
    let qmax = q
  end
  if kick > kmax
    let kmax = kick
  end
  if ipk > imax
    let imax = ipk
  end
end

* REFERENCE CURRENT
* averaged over conversions 2 and 3; peak over the same time
meas tran t2 when v(sample)=$&vh rise=2
meas tran t5 when v(sample)=$&vh rise=4
meas tran iravg avg i(vref) from=$&t2 to=$&t5
meas tran irmin min i(vref) from=$&t2 to=$&t5
meas tran irmax max i(vref) from=$&t2 to=$&t5
let irpk = abs(irmin)
if abs(irmax) > irpk
  let irpk = abs(irmax)
end
let q_input_pc = qmax * 1e12
let kick_input_mv = kmax * 1e3
let i_input_peak_ma = imax * 1e3
let i_vref_avg_ua = -iravg * 1e6
let i_vref_peak_ma = irpk * 1e3
echo "q_input_pc = $&q_input_pc"
echo "kick_input_mv = $&kick_input_mv"
echo "i_input_peak_ma = $&i_input_peak_ma"
echo "i_vref_avg_ua = $&i_vref_avg_ua"
echo "i_vref_peak_ma = $&i_vref_peak_ma"
.endc
.end
