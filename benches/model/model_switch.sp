model_switch: sampling switch on-resistance, hold pedestal and off-current for the model
.option method=gear reltol=1e-5 vntol=1e-7

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref_s 0 1.2
rref vref_s vref 50

* SAMPLE
* Hold until 100 ns (the bootstrap capacitor charges), track to 412.5 ns, then hold
vsam sraw 0 pwl(0 0 99.5n 0 100.5n {vdd} 412n {vdd} 413n 0)

* TRACK AND HOLD
* One switch at each of five DC inputs through 50 ohm, onto one MIM capacitor as large as a
* side's array (78 x 78 um, about 12.3 pF) with its bottom plate at VREF; B4's tracking and
* return are the model's own. From 250 ns to 300 ns, 200 uA is drawn
* out of each top plate, and R_on is the change of the drop across the switch. The held value is
* read 30 ns after the hold edge.
iload 0 ld pwl(0 0 250n 0 255n 200u 295n 200u 300n 0)
vld ld 0 0
vi0 si0 0 0
ri0 si0 i0 50
xb0 sraw s0 vdda 0 sample_buffer
xs0 i0 t0 s0 vdda 0 tgate
xa0 t0 vref sky130_fd_pr__cap_mim_m3_1 W=78 L=78
cw0 t0 0 60f
cc0 t0 0 0.2p
fl0 t0 0 vld 1
vi300 si300 0 0.3
ri300 si300 i300 50
xb300 sraw s300 vdda 0 sample_buffer
xs300 i300 t300 s300 vdda 0 tgate
xa300 t300 vref sky130_fd_pr__cap_mim_m3_1 W=78 L=78
cw300 t300 0 60f
cc300 t300 0 0.2p
fl300 t300 0 vld 1
vi600 si600 0 0.6
ri600 si600 i600 50
xb600 sraw s600 vdda 0 sample_buffer
xs600 i600 t600 s600 vdda 0 tgate
xa600 t600 vref sky130_fd_pr__cap_mim_m3_1 W=78 L=78
cw600 t600 0 60f
cc600 t600 0 0.2p
fl600 t600 0 vld 1
vi900 si900 0 0.9
ri900 si900 i900 50
xb900 sraw s900 vdda 0 sample_buffer
xs900 i900 t900 s900 vdda 0 tgate
xa900 t900 vref sky130_fd_pr__cap_mim_m3_1 W=78 L=78
cw900 t900 0 60f
cc900 t900 0 0.2p
fl900 t900 0 vld 1
vi1200 si1200 0 1.2
ri1200 si1200 i1200 50
xb1200 sraw s1200 vdda 0 sample_buffer
xs1200 i1200 t1200 s1200 vdda 0 tgate
xa1200 t1200 vref sky130_fd_pr__cap_mim_m3_1 W=78 L=78
cw1200 t1200 0 60f
cc1200 t1200 0 0.2p
fl1200 t1200 0 vld 1

* OFF-CURRENT
* Nine switches held off, input and plate each at 0, 0.6 or 1.2 V; the plate's source carries
* the droop current.
vsoff soff 0 0
vli0_0 li0_0 0 0
vlo0_0 lo0_0 0 0
xl0_0 li0_0 lo0_0 soff vdda 0 tgate
vli0_600 li0_600 0 0
vlo0_600 lo0_600 0 0.6
xl0_600 li0_600 lo0_600 soff vdda 0 tgate
vli0_1200 li0_1200 0 0
vlo0_1200 lo0_1200 0 1.2
xl0_1200 li0_1200 lo0_1200 soff vdda 0 tgate
vli600_0 li600_0 0 0.6
vlo600_0 lo600_0 0 0
xl600_0 li600_0 lo600_0 soff vdda 0 tgate
vli600_600 li600_600 0 0.6
vlo600_600 lo600_600 0 0.6
xl600_600 li600_600 lo600_600 soff vdda 0 tgate
vli600_1200 li600_1200 0 0.6
vlo600_1200 lo600_1200 0 1.2
xl600_1200 li600_1200 lo600_1200 soff vdda 0 tgate
vli1200_0 li1200_0 0 1.2
vlo1200_0 lo1200_0 0 0
xl1200_0 li1200_0 lo1200_0 soff vdda 0 tgate
vli1200_600 li1200_600 0 1.2
vlo1200_600 lo1200_600 0 0.6
xl1200_600 li1200_600 lo1200_600 soff vdda 0 tgate
vli1200_1200 li1200_1200 0 1.2
vlo1200_1200 lo1200_1200 0 1.2
xl1200_1200 li1200_1200 lo1200_1200 soff vdda 0 tgate

.include $ROOT/benches/sample_buffer.spice
.save v(i0) v(t0) v(i300) v(t300) v(i600) v(t600) v(i900) v(t900) v(i1200) v(t1200)
+ i(vlo0_0) i(vlo0_600) i(vlo0_1200) i(vlo600_0) i(vlo600_600) i(vlo600_1200) i(vlo1200_0)
+ i(vlo1200_600) i(vlo1200_1200)

.control
set num_threads=1
tran 0.2n 445n

* ON-RESISTANCE, TRACKED AND HELD VALUES
let drop = v(i0) - v(t0)
meas tran da0 avg drop from=235n to=245n
meas tran db0 avg drop from=285n to=295n
let ron = (db0 - da0) / 200u
echo "ron_0 = $&ron"
meas tran tr0 find v(t0) at=410n
meas tran ho0 find v(t0) at=442n
echo "track_0 = $&tr0"
echo "held_0 = $&ho0"
let drop = v(i300) - v(t300)
meas tran da300 avg drop from=235n to=245n
meas tran db300 avg drop from=285n to=295n
let ron = (db300 - da300) / 200u
echo "ron_300 = $&ron"
meas tran tr300 find v(t300) at=410n
meas tran ho300 find v(t300) at=442n
echo "track_300 = $&tr300"
echo "held_300 = $&ho300"
let drop = v(i600) - v(t600)
meas tran da600 avg drop from=235n to=245n
meas tran db600 avg drop from=285n to=295n
let ron = (db600 - da600) / 200u
echo "ron_600 = $&ron"
meas tran tr600 find v(t600) at=410n
meas tran ho600 find v(t600) at=442n
echo "track_600 = $&tr600"
echo "held_600 = $&ho600"
let drop = v(i900) - v(t900)
meas tran da900 avg drop from=235n to=245n
meas tran db900 avg drop from=285n to=295n
let ron = (db900 - da900) / 200u
echo "ron_900 = $&ron"
meas tran tr900 find v(t900) at=410n
meas tran ho900 find v(t900) at=442n
echo "track_900 = $&tr900"
echo "held_900 = $&ho900"
let drop = v(i1200) - v(t1200)
meas tran da1200 avg drop from=235n to=245n
meas tran db1200 avg drop from=285n to=295n
let ron = (db1200 - da1200) / 200u
echo "ron_1200 = $&ron"
meas tran tr1200 find v(t1200) at=410n
meas tran ho1200 find v(t1200) at=442n
echo "track_1200 = $&tr1200"
echo "held_1200 = $&ho1200"

* OFF-CURRENT INTO THE PLATE
* A source's current is positive into its positive node, so it is what the switch drives into
* the plate.
meas tran il0_0 avg i(vlo0_0) from=250n to=445n
echo "leak_0_0 = $&il0_0"
meas tran il0_600 avg i(vlo0_600) from=250n to=445n
echo "leak_0_600 = $&il0_600"
meas tran il0_1200 avg i(vlo0_1200) from=250n to=445n
echo "leak_0_1200 = $&il0_1200"
meas tran il600_0 avg i(vlo600_0) from=250n to=445n
echo "leak_600_0 = $&il600_0"
meas tran il600_600 avg i(vlo600_600) from=250n to=445n
echo "leak_600_600 = $&il600_600"
meas tran il600_1200 avg i(vlo600_1200) from=250n to=445n
echo "leak_600_1200 = $&il600_1200"
meas tran il1200_0 avg i(vlo1200_0) from=250n to=445n
echo "leak_1200_0 = $&il1200_0"
meas tran il1200_600 avg i(vlo1200_600) from=250n to=445n
echo "leak_1200_600 = $&il1200_600"
meas tran il1200_1200 avg i(vlo1200_1200) from=250n to=445n
echo "leak_1200_1200 = $&il1200_1200"
.endc
.end
