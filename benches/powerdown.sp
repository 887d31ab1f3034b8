powerdown: supply currents after EN falls in mid-conversion
* EN rises at 100 ns and falls at 1.1 us, in the first conversion's decisions, with CLK running.
* Currents are averaged over the last 500 ns of a transient, never from .op.
* chgtol 1e-15 C, below the default 1e-14 C, which exceeds the whole charge of a logic cell's
* internal node: at the default, flip-flops of the logic mis-captured at ss and ff.
.option method=gear klu chgtol=1e-15
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* reference: 1.2 V through 50 ohm, nothing else
vref vref_s 0 1.2
rref vref_s vref 50
* clock: 16 MHz, VDDD levels, 1 ns edges, 50 ohm
vclk clk_s 0 pulse(0 {vddd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 100n 0 101n {vddd} 1.1u {vddd} 1.101u 0)
ren en_s en 50
vip vinp_s 0 1.05
vin vinn_s 0 0.15
rip vinp_s vinp 50
rin vinn_s vinn 50
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/build/logic/sar_ctrl.spice
xadc vinp vinn vref clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy vdda vddd 0 sar_adc
.save v(vdda) i(vdda) i(vddd) i(vref) v(xadc.xcore.topp) v(xadc.xcore.topn)
.control
set num_threads=1
tran 1n 3u
meas tran ia avg i(vdda) from=2.5u to=3u
meas tran id avg i(vddd) from=2.5u to=3u
meas tran ir avg i(vref) from=2.5u to=3u
meas tran pmax max v(xadc.xcore.topp) from=1.1u to=3u
meas tran nmax max v(xadc.xcore.topn) from=1.1u to=3u
meas tran pmin min v(xadc.xcore.topp) from=1.1u to=3u
meas tran nmin min v(xadc.xcore.topn) from=1.1u to=3u
let vdd = vecmax(v(vdda))
let ida = -ia * 1e6
let idd = -id * 1e6
let idr = -ir * 1e6
let itot = ida + idd + idr
let tmax = pmax
if nmax > pmax
  let tmax = nmax
end
let tmin = pmin
if nmin < pmin
  let tmin = nmin
end
let over = 0
if tmax > vdd
  let over = tmax - vdd
end
let under = 0
if tmin < 0
  let under = -tmin
end
echo "i_vdda_ua = $&ida"
echo "i_vddd_ua = $&idd"
echo "i_vref_ua = $&idr"
echo "i_total_ua = $&itot"
echo "top_max_v = $&tmax"
echo "top_min_v = $&tmin"
echo "top_over_v = $&over"
echo "top_under_v = $&under"
.endc
.end
