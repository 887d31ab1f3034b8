clock_gate: the logic's clock gate from EN edges at four CLK phases
.option method=gear klu chgtol=1e-15
vddd vddd 0 {vddd}

* CLOCK
* 16 MHz through 50 ohm; rising edges cross half VDDD at 31.75 + 62.5k ns
vclk clk_s 0 pulse(0 {vddd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_s clk 50

* EN
* Rises 2 ns after a CLK fall, in the middle of a low half, 2 ns before a rise and in the middle
* of a high half; falls in the middle of a high half, 2 ns before a fall, 2 ns after a fall and
* 2 ns before a rise. Each high lasts about three cycles, each low about two and a half.
ven en_s 0 pwl(0 0 127n 0 128n {vddd} 359.4n {vddd} 360.4n 0 515.6n 0 516.6n {vddd}
+ 685.5n {vddd} 686.5n 0 841.75n 0 842.75n {vddd} 1064.5n {vddd} 1065.5n 0 1234.4n 0
+ 1235.4n {vddd} 1466.75n {vddd} 1467.75n 0)
ren en_s en 50

* COMPARATOR OUTPUT
* held at one level: this bench looks at the clock and the reset release only
vcmp cmp_s 0 0
rcmp cmp_s cmpp 50

.include $ROOT/build/logic/sar_ctrl.spice
xlog clk en cmpp sample lclk eqr pd dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4
+ dn3 dn2 dn1 dn0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy vddd 0 sar_ctrl

* OUTPUT LOADS
* a kit buffer's input and its wire on each line into the analog
csample sample 0 5f
clclk lclk 0 5f
ceqr eqr 0 5f
cpd pd 0 5f

.save v(clk) v(en) v(xlog.gclk) v(xlog.run) v(sample) i(vddd)
.control
set num_threads=1
tran 0.2n 1.75u
wrdata gate_waves.txt v(clk) v(en) v(xlog.gclk) v(xlog.run) v(sample)

* POWER-DOWN CURRENT
* EN low since 1.47 us with CLK running
meas tran id avg i(vddd) from=1.55u to=1.75u
let idd = -id * 1e6
echo "i_vddd_pd_ua = $&idd"
.endc
.end
