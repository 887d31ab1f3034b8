model_switch: sampling switch on-resistance and hold pedestal against input, for the model
.option method=gear reltol=1e-5 vntol=1e-7

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref_s 0 1.2
rref vref_s vref 50

* TRACK AND HOLD
* One switch, from 50 ohm onto one MIM capacitor as large as a side's array (78 x 78 um, about
* 12.3 pF) with its bottom plate at VREF, takes five DC inputs in turn, one each 800 ns: hold
* until 100 ns (the bootstrap capacitor charges), track to 412.5 ns, then hold; the input moves
* to the next level at 600 ns. One switch for every level, so that the pedestal against input
* holds no mismatch between devices. From 250 ns to 300 ns 200 uA is drawn out of the plate, and
* R_on is the change of the drop across the switch. The held value is read 30 ns after the
* hold edge. B4's tracking and return are the model's own.
vsam sraw 0 pwl( 0 0 99.5n 0 100.5n {vdd} 412n {vdd} 413n 0 899.5n 0 900.5n {vdd} 1212n {vdd}
+ 1213n 0 1699.5n 0 1700.5n {vdd} 2012n {vdd} 2013n 0 2499.5n 0 2500.5n {vdd} 2812n {vdd}
+ 2813n 0 3299.5n 0 3300.5n {vdd} 3612n {vdd} 3613n 0)
xb sraw s vdda 0 sample_buffer
vi si 0 pwl( 0 0 600n 0 601n 0.3 1400n 0.3 1401n 0.6 2200n 0.6 2201n 0.9 3000n 0.9 3001n 1.2)
ri si i 50
xs i t s vdda 0 tgate
xa t vref sky130_fd_pr__cap_mim_m3_1 W=78 L=78
cw t 0 60f
cc t 0 0.2p
iload 0 ld pwl( 0 0 250n 0 255n 200u 295n 200u 300n 0 1050n 0 1055n 200u 1095n 200u 1100n 0
+ 1850n 0 1855n 200u 1895n 200u 1900n 0 2650n 0 2655n 200u 2695n 200u 2700n 0 3450n 0 3455n 200u
+ 3495n 200u 3500n 0)
vld ld 0 0
fl t 0 vld 1

.include $ROOT/benches/sample_buffer.spice
.save v(i) v(t)

.control
set num_threads=1
tran 0.5n 4000n

* ON-RESISTANCE, TRACKED AND HELD VALUES
let drop = v(i) - v(t)
let k = 0
foreach level 0 300 600 900 1200
  let t0 = k * 800n
  let ta = t0 + 235n
  let tb = t0 + 245n
  let tc = t0 + 285n
  let td = t0 + 295n
  let tt = t0 + 410n
  let th = t0 + 442n
  meas tran da avg drop from=$&ta to=$&tb
  meas tran db avg drop from=$&tc to=$&td
  let ron = (db - da) / 200u
  meas tran tr find v(t) at=$&tt
  meas tran ho find v(t) at=$&th
  echo "ron_$level = $&ron"
  echo "track_$level = $&tr"
  echo "held_$level = $&ho"
  let k = k + 1
end

.endc
.end
