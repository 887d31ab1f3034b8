hold_step: one side's sampling at the hold edge, held value against a DC input over 0-1.2 V
.option method=gear reltol=1e-5 vntol=1e-7

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 50

* SAMPLE from a logic buffer, 1 MS/s, track 312.5 ns, hold edges at 0.5 us + k us
vsam sraw 0 pulse(0 {vdd} 187.5n 1n 1n 311.5n 1u)
xdrv sraw sample vdda 0 sample_buffer

* INPUT
* Nine DC levels 0.15 V apart through 50 ohm; each is set 300 ns into a hold and tracked over
* the whole next track phase. Level k is held at the edge at 0.5 us + k us.
vin in_src 0 pwl(0 0 800n 0 801n 0.15 1800n 0.15 1801n 0.3 2800n 0.3 2801n 0.45
+ 3800n 0.45 3801n 0.6 4800n 0.6 4801n 0.75 5800n 0.75 5801n 0.9 6800n 0.9 6801n 1.05
+ 7800n 1.05 7801n 1.2)
rin in_src in 50

* ONE SIDE
xsw in top sample vdda 0 tgate
xdac 0 0 0 0 0 0 0 0 0 in sample b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vref vdda 0 cdac_drv
xarr top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac_array
cwire top 0 60f
cpre top 0 0.27p

.include $ROOT/benches/sample_buffer.spice

.save v(in) v(top) v(sample) v(b4) v(xsw.g)

.control
set num_threads=1
tran 0.1n 9.2u

* HELD VALUES
* The switch counts as off once its gate is 0.3 V above the lower of input and plate.
let low = (v(in) + v(top) - abs(v(in) - v(top))) / 2
let overdrive = v(xsw.g) - low
let held = vector(9)
let mirror = vector(9)
let level = vector(9)
let swing = v(sample) / vecmax(v(sample))
let b4move = 0
let k = 0
while k < 9
  let th = 500n + k * 1u
  let tb = th - 5n
  let tf = th + 600n
  meas tran tsam when swing=0.5 fall=1 from=$&tb
  meas tran toff when overdrive=0.3 fall=1 from=$&tb
  meas tran b4sam find v(b4) at=$&tsam
  meas tran b4off find v(b4) at=$&toff
  meas tran hk find v(top) at=$&tf
  let held[k] = hk
  let mirror[8 - k] = hk
  let lev = 0.15 * k
  let level[k] = lev
  let move = (b4off - b4sam) * 1000
  let delay = (toff - tsam) * 1e12
  echo "level $&lev V: held $&hk V, switch off $&delay ps after SAMPLE, B4 moved $&move mV"
  if abs(move) > abs(b4move)
    let b4move = move
  end
  let k = k + 1
end

* ODD CUBIC
* Differential transfer d(x) = held(v) - held(1.2 - v) at x = 2 v - 1.2; least squares of
* d = a1 x + a3 x^3, then HD3 of a sine of amplitude 0.5 dB below 1.2 V.
let x = 2 * level - 1.2
let d = held - mirror
let s2 = mean(x^2)
let s4 = mean(x^4)
let s6 = mean(x^6)
let s1d = mean(x * d)
let s3d = mean(x^3 * d)
let det = s2 * s6 - s4 * s4
let a1 = (s1d * s6 - s3d * s4) / det
let a3 = (s2 * s3d - s4 * s1d) / det
let amp = 1.2 * 10^(-0.5 / 20)
let fund = abs(a1 * amp + 0.75 * a3 * amp^3)
let third = abs(a3) * amp^3 / 4
let hd3 = 20 * log10(third / fund)
let resid = vecmax(abs(d - a1 * x - a3 * x^3)) * 1000
echo "sampling_hd3_dbc = $&hd3"
echo "gain_a1 = $&a1"
echo "cubic_a3 = $&a3"
echo "fit_resid_mv = $&resid"
echo "b4_move_mv = $&b4move"
.endc
.end
