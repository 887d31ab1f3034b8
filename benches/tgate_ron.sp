tgate_ron: sampling switch on-resistance over 0-1.2 V while tracking, and track settling
.option method=gear reltol=1e-5 vntol=1e-7

* SUPPLY AND SAMPLE
* Track from 100 ns to 412.5 ns after a hold in which the bootstrap capacitor has charged
vdda vdda 0 {vdd}
vsam sraw 0 pwl(0 0 99.5n 0 100.5n {vdd} 412n {vdd} 413n 0)

* RON COPIES
* Thirteen inputs 0.1 V apart through 50 ohm, each onto 12.3 pF. From 250 ns 200 uA is drawn
* out of each plate, and Ron is the change of the drop across the switch over that step.
iload 0 ld pwl(0 0 250n 0 260n 200u)
vi0 si0 0 0.0
ri0 si0 i0 50
xb0 sraw s0 vdda 0 sample_buffer
xs0 i0 o0 s0 vdda 0 tgate
co0 o0 0 12.3p
fo0 o0 0 vld 1
vi1 si1 0 0.1
ri1 si1 i1 50
xb1 sraw s1 vdda 0 sample_buffer
xs1 i1 o1 s1 vdda 0 tgate
co1 o1 0 12.3p
fo1 o1 0 vld 1
vi2 si2 0 0.2
ri2 si2 i2 50
xb2 sraw s2 vdda 0 sample_buffer
xs2 i2 o2 s2 vdda 0 tgate
co2 o2 0 12.3p
fo2 o2 0 vld 1
vi3 si3 0 0.3
ri3 si3 i3 50
xb3 sraw s3 vdda 0 sample_buffer
xs3 i3 o3 s3 vdda 0 tgate
co3 o3 0 12.3p
fo3 o3 0 vld 1
vi4 si4 0 0.4
ri4 si4 i4 50
xb4 sraw s4 vdda 0 sample_buffer
xs4 i4 o4 s4 vdda 0 tgate
co4 o4 0 12.3p
fo4 o4 0 vld 1
vi5 si5 0 0.5
ri5 si5 i5 50
xb5 sraw s5 vdda 0 sample_buffer
xs5 i5 o5 s5 vdda 0 tgate
co5 o5 0 12.3p
fo5 o5 0 vld 1
vi6 si6 0 0.6
ri6 si6 i6 50
xb6 sraw s6 vdda 0 sample_buffer
xs6 i6 o6 s6 vdda 0 tgate
co6 o6 0 12.3p
fo6 o6 0 vld 1
vi7 si7 0 0.7
ri7 si7 i7 50
xb7 sraw s7 vdda 0 sample_buffer
xs7 i7 o7 s7 vdda 0 tgate
co7 o7 0 12.3p
fo7 o7 0 vld 1
vi8 si8 0 0.8
ri8 si8 i8 50
xb8 sraw s8 vdda 0 sample_buffer
xs8 i8 o8 s8 vdda 0 tgate
co8 o8 0 12.3p
fo8 o8 0 vld 1
vi9 si9 0 0.9
ri9 si9 i9 50
xb9 sraw s9 vdda 0 sample_buffer
xs9 i9 o9 s9 vdda 0 tgate
co9 o9 0 12.3p
fo9 o9 0 vld 1
vi10 si10 0 1.0
ri10 si10 i10 50
xb10 sraw s10 vdda 0 sample_buffer
xs10 i10 o10 s10 vdda 0 tgate
co10 o10 0 12.3p
fo10 o10 0 vld 1
vi11 si11 0 1.1
ri11 si11 i11 50
xb11 sraw s11 vdda 0 sample_buffer
xs11 i11 o11 s11 vdda 0 tgate
co11 o11 0 12.3p
fo11 o11 0 vld 1
vi12 si12 0 1.2
ri12 si12 i12 50
xb12 sraw s12 vdda 0 sample_buffer
xs12 i12 o12 s12 vdda 0 tgate
co12 o12 0 12.3p
fo12 o12 0 vld 1
vld ld 0 0

* FULL-SCALE STEPS
* Plates start at the far end of the range; each must settle within the 312.5 ns track
vup sup 0 1.2
rup sup iup 50
xbu sraw su vdda 0 sample_buffer
xsu iup oup su vdda 0 tgate
cou oup 0 12.3p
vdn sdn 0 0
rdn sdn idn 50
xbd sraw sdd vdda 0 sample_buffer
xsd idn odn sdd vdda 0 tgate
cod odn 0 12.3p
.ic v(oup)=0 v(odn)=1.2

.include $ROOT/benches/sample_buffer.spice

.save v(i0) v(o0) v(i1) v(o1) v(i2) v(o2) v(i3) v(o3) v(i4) v(o4) v(i5) v(o5) v(i6) v(o6) v(i7) v(o7) v(i8) v(o8) v(i9) v(o9) v(i10) v(o10) v(i11) v(o11) v(i12) v(o12) v(iup) v(oup) v(idn) v(odn)

.control
set num_threads=1
tran 0.1n 412n

* RON
let rmax = 0
let rmin = 1e9
let k = 0
while k < 13
  let drop = v(i$&k) - v(o$&k)
  meas tran before find drop at=245n
  meas tran after find drop at=400n
  let ron = (after - before) / 200u
  let level = 0.1 * k
  echo "Ron at $&level V: $&ron ohm"
  if ron > rmax
    let rmax = ron
  end
  if ron < rmin
    let rmin = ron
  end
  let k = k + 1
end
let spread = (rmax - rmin) * 12.3e-12 * 1e9
echo "ron_max_ohm = $&rmax"
echo "ron_min_ohm = $&rmin"
echo "tau_spread_ns = $&spread"

* SETTLING
* From the SAMPLE edge at 100 ns to the last time the plate is 0.14 mV from its input
let errup = abs(v(oup) - v(iup))
let errdn = abs(v(odn) - v(idn))
meas tran tup when errup=0.14m cross=LAST from=100n to=412n
meas tran tdn when errdn=0.14m cross=LAST from=100n to=412n
let settle = (tup - 100n) * 1e9
if tdn > tup
  let settle = (tdn - 100n) * 1e9
end
echo "track_settle_ns = $&settle"
.endc
.end
