dac_settle: one side's DAC from the CLK edge, through the logic's flip-flops
* Each D line and SAMPLE come from their own kit flip-flop on CLK, so every step is timed from
* the CLK edge as the control logic drives it. Settling is to 1/8 LSB (0.14 mV) of the plate's
* value 60 ns after the edge.
.option method=gear klu chgtol=1e-15
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* SOURCES
vref vref_s 0 1.2
rref vref_s vref 50
vclk clk_s 0 pulse(0 {vddd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_s clk 50
ven en 0 pwl(0 0 100n 0 101n {vddd})
vin vin_s 0 pwl(0 1.2 600n 1.2 601n 0)
rin vin_s vin 50
vds ds 0 pwl(0 {vddd} 440n {vddd} 441n 0 1120n 0 1121n {vddd})
vd8 dd8 0 pwl(0 0 500n 0 501n {vddd} 1070n {vddd} 1071n 0)
vd7 dd7 0 pwl(0 0 562n 0 563n {vddd} 1070n {vddd} 1071n 0)
vd6 dd6 0 pwl(0 0 625n 0 626n {vddd} 1070n {vddd} 1071n 0)
vd5 dd5 0 pwl(0 0 687n 0 688n {vddd} 1070n {vddd} 1071n 0)
vd4 dd4 0 pwl(0 0 750n 0 751n {vddd} 1070n {vddd} 1071n 0)
vd3 dd3 0 pwl(0 0 812n 0 813n {vddd} 1070n {vddd} 1071n 0)
vd2 dd2 0 pwl(0 0 875n 0 876n {vddd} 1070n {vddd} 1071n 0)
vd1 dd1 0 pwl(0 0 937n 0 938n {vddd} 1070n {vddd} 1071n 0)
vd0 dd0 0 pwl(0 0 1000n 0 1001n {vddd} 1070n {vddd} 1071n 0)

* FLIP-FLOPS
xfs clk ds en 0 0 vddd vddd sample sky130_fd_sc_hd__dfrtp_1
xf8 clk dd8 en 0 0 vddd vddd d8 sky130_fd_sc_hd__dfrtp_1
xf7 clk dd7 en 0 0 vddd vddd d7 sky130_fd_sc_hd__dfrtp_1
xf6 clk dd6 en 0 0 vddd vddd d6 sky130_fd_sc_hd__dfrtp_1
xf5 clk dd5 en 0 0 vddd vddd d5 sky130_fd_sc_hd__dfrtp_1
xf4 clk dd4 en 0 0 vddd vddd d4 sky130_fd_sc_hd__dfrtp_1
xf3 clk dd3 en 0 0 vddd vddd d3 sky130_fd_sc_hd__dfrtp_1
xf2 clk dd2 en 0 0 vddd vddd d2 sky130_fd_sc_hd__dfrtp_1
xf1 clk dd1 en 0 0 vddd vddd d1 sky130_fd_sc_hd__dfrtp_1
xf0 clk dd0 en 0 0 vddd vddd d0 sky130_fd_sc_hd__dfrtp_1

* DUT
xsw vin top sample vdda 0 tgate
xdrv d8 d7 d6 d5 d4 d3 d2 d1 d0 vin sample b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vref vdda 0 cdac_drv
xarr top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac_array
cwire top 0 60f
cgate top 0 0.27p   ; the preamp gate at tt (preamp_ac)
.save v(top) v(clk) v(sample) v(vref) v(b4)

.control
set num_threads=1
tran 0.1n 1.25u
let vh = vecmax(v(clk)) / 2
meas tran thold when v(sample)=$&vh fall=1
meas tran vref_min min v(vref) from=$&thold to=1.09u
let worst = 0
let g = 8
while g >= 0
  let tfrom = thold + (9 - g) * 62.5n - 10n
  meas tran tedge when v(clk)=$&vh rise=1 from=$&tfrom
  let tfin = tedge + 60n
  meas tran vfin find v(top) at=$&tfin
  let err = abs(v(top) - vfin)
  meas tran tlast when err=0.14m cross=LAST from=$&tedge to=$&tfin
  let ts = (tlast - tedge) * 1e9
  echo "settle_b$&g = $&ts"
  if ts > worst
    let worst = ts
  end
  let g = g - 1
end
meas tran ttrack when v(sample)=$&vh rise=2
let tb0 = ttrack - 5n
let tb1 = ttrack + 30n
meas tran b4max max v(b4) from=$&tb0 to=$&tb1
meas tran b4min min v(b4) from=$&tb0 to=$&tb1
echo "t_settle_ns = $&worst"
echo "vref_min_v = $&vref_min"
echo "b4_max_v = $&b4max"
echo "b4_min_v = $&b4min"
.endc
.end
