model_settle: each group's step at the top plate, residual at the decision, for the model
.option method=gear reltol=1e-5 vntol=1e-7

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref_s 0 1.2
rref vref_s vref 50

* ONE SIDE, HELD
* The bootstrap capacitor charges until 50 ns, the plate tracks 1.2 V until 150 ns and is then
* held, with B4 back on its driver. It ends near 0 V, as the higher side does over a conversion.
vin in 0 1.2
vs sraw 0 pwl(0 0 49.5n 0 50.5n {vdd} 149.5n {vdd} 150.5n 0)
xbs sraw sample vdda 0 sample_buffer
xs in top sample vdda 0 tgate
xd d8 d7 d6 d5 d4 d3 d2 d1 d0 in sample b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vref vdda 0 cdac_drv
xa top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac_array
cw top 0 60f
cc top 0 0.2p

* GROUP STEPS
* CLK edge k at 200 ns + k x 62.5 ns; group 8-k leaves VREF 1 ns later (clock-to-output and
* buffer, an estimate), through a buffer like the logic's.
vd8 s8 0 pwl(0 0 200.9n 0 201.1n {vdd})
vd7 s7 0 pwl(0 0 263.4n 0 263.6n {vdd})
vd6 s6 0 pwl(0 0 325.9n 0 326.1n {vdd})
vd5 s5 0 pwl(0 0 388.4n 0 388.6n {vdd})
vd4 s4 0 pwl(0 0 450.9n 0 451.1n {vdd})
vd3 s3 0 pwl(0 0 513.4n 0 513.6n {vdd})
vd2 s2 0 pwl(0 0 575.9n 0 576.1n {vdd})
vd1 s1 0 pwl(0 0 638.4n 0 638.6n {vdd})
vd0 s0 0 pwl(0 0 700.9n 0 701.1n {vdd})
xb8 s8 d8 vdda 0 sample_buffer
xb7 s7 d7 vdda 0 sample_buffer
xb6 s6 d6 vdda 0 sample_buffer
xb5 s5 d5 vdda 0 sample_buffer
xb4 s4 d4 vdda 0 sample_buffer
xb3 s3 d3 vdda 0 sample_buffer
xb2 s2 d2 vdda 0 sample_buffer
xb1 s1 d1 vdda 0 sample_buffer
xb0 s0 d0 vdda 0 sample_buffer

.include $ROOT/benches/sample_buffer.spice
.save v(top)

.control
set num_threads=1
tran 0.1n 763n

* STEP AND RESIDUAL
* From each CLK edge: the step, from before the edge to the end of the cycle, and what is left
* of it at the decision, half a cycle after the edge (printed as differences, to keep digits)
let k = 0
foreach g 8 7 6 5 4 3 2 1 0
  let t0 = 200n + k * 62.5n
  let tb = t0 + 0.5n
  let tm = t0 + 31.25n
  let te = t0 + 62n
  meas tran vb find v(top) at=$&tb
  meas tran vm find v(top) at=$&tm
  meas tran ve find v(top) at=$&te
  let step = ve - vb
  let residual = vm - ve
  echo "settle $g $&step $&residual"
  let k = k + 1
end
.endc
.end
