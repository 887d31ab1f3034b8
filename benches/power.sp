power: supply power converting at 1 MS/s
* The logic runs as cell transistors here, never through d_cosim, because its own supply is
* measured. Power is averaged over four whole conversions after the first code.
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
ven en_s 0 pwl(0 0 100n 0 101n {vddd})
ren en_s en 50
vip vinp_s 0 sin(0.6 0.534 490k)
vin vinn_s 0 sin(0.6 -0.534 490k)
rip vinp_s vinp 50
rin vinn_s vinn 50
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/build/logic/sar_ctrl.spice
xadc vinp vinn vref clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy vdda vddd 0 sar_adc
.save v(vdda) v(vddd) i(vdda) i(vddd) i(vref)
.control
set num_threads=1
tran 1n 5.6u
meas tran ia avg i(vdda) from=1.6u to=5.6u
meas tran id avg i(vddd) from=1.6u to=5.6u
meas tran ir avg i(vref) from=1.6u to=5.6u
let pa = -ia * vecmax(v(vdda)) * 1e6
let pd = -id * vecmax(v(vddd)) * 1e6
let pr = -ir * 1.2 * 1e6
let pt = pa + pd + pr
echo "p_total_uw = $&pt"
echo "p_vdda_uw = $&pa"
echo "p_vddd_uw = $&pd"
echo "p_vref_uw = $&pr"
.endc
.end
