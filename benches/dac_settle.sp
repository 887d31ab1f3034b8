dac_settle: one side's DAC, bottom-plate drivers to top plate, settling of single group steps
* cdac_array and cdac_drv as in the converter; VREF 1.2 V through 50 ohm; the top plate carries
* 0.5 pF for the comparator gate, switch junctions and wire (Cp) and floats (1 Tohm). Groups
* B8, B7, B4 (three-stated type) and B0 step from VREF to VSS at 10, 110, 210 and 310 ns
* (D edges 0.2 ns, as the logic's). Each settle time runs from the D edge until the top plate
* stays within 1/8 LSB (0.14 mV) of its value 90 ns later; plan: 28 ns from the CLK edge at ss.
* Prints t_settle_ns (the worst group), step_b8_mv and step_b0_mv (the weights).
vdda vdda 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 50
vsam sample 0 0
vin vin 0 0.6
vd8 d8 0 pwl(0 0 10n 0 10.2n {vdd})
vd7 d7 0 pwl(0 0 110n 0 110.2n {vdd})
vd4 d4 0 pwl(0 0 210n 0 210.2n {vdd})
vd0 d0 0 pwl(0 0 310n 0 310.2n {vdd})
xdrv d8 d7 0 0 d4 0 0 0 d0 vin sample b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vref vdda 0 cdac_drv
xarr top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac_array
cp top 0 0.5p
rtop top 0 1e12
.ic v(top)=0.6
.save v(top)
.control
set num_threads=1
tran 0.05n 400n
let worst = 0
foreach k 1 2 3 4
  if $k = 1
    let t0 = 10.1n
  end
  if $k = 2
    let t0 = 110.1n
  end
  if $k = 3
    let t0 = 210.1n
  end
  if $k = 4
    let t0 = 310.1n
  end
  let t1 = t0 + 89.9n
  let tb = t0 - 1n
  meas tran vfin find v(top) at=$&t1
  meas tran vbef find v(top) at=$&tb
  let err = abs(v(top) - vfin)
  meas tran tlast when err=0.14m cross=LAST from=$&t0 to=$&t1
  let ts = (tlast - t0) * 1e9
  let stepmv = (vbef - vfin) * 1000
  echo "group $k: settle $&ts ns, step $&stepmv mV"
  if $k = 1
    let st8 = stepmv
  end
  if $k = 4
    let st0 = stepmv
  end
  if ts > worst
    let worst = ts
  end
end
echo "t_settle_ns = $&worst"
echo "step_b8_mv = $&st8"
echo "step_b0_mv = $&st0"
.endc
.end
