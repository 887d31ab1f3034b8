tgate_leak: sampling switch off-current into a held top plate, power-down supply, plate capacitance
* Nine switches held off, IN and OUT each at 0, 0.6 or 1.2 V. OUT is held by a source whose
* current is the plate's droop current, averaged over 200 ns to 1 us of a transient.
vdda vdda 0 {vdd}
vs sample 0 0
vi0_0 i0_0 0 0
vo0_0 o0_0 0 0
x0_0 i0_0 o0_0 sample vdda 0 tgate
vi0_600 i0_600 0 0
vo0_600 o0_600 0 0.6
x0_600 i0_600 o0_600 sample vdda 0 tgate
vi0_1200 i0_1200 0 0
vo0_1200 o0_1200 0 1.2
x0_1200 i0_1200 o0_1200 sample vdda 0 tgate
vi600_0 i600_0 0 0.6
vo600_0 o600_0 0 0
x600_0 i600_0 o600_0 sample vdda 0 tgate
vi600_600 i600_600 0 0.6
vo600_600 o600_600 0 0.6 ac 1
x600_600 i600_600 o600_600 sample vdda 0 tgate
vi600_1200 i600_1200 0 0.6
vo600_1200 o600_1200 0 1.2
x600_1200 i600_1200 o600_1200 sample vdda 0 tgate
vi1200_0 i1200_0 0 1.2
vo1200_0 o1200_0 0 0
x1200_0 i1200_0 o1200_0 sample vdda 0 tgate
vi1200_600 i1200_600 0 1.2
vo1200_600 o1200_600 0 0.6
x1200_600 i1200_600 o1200_600 sample vdda 0 tgate
vi1200_1200 i1200_1200 0 1.2
vo1200_1200 o1200_1200 0 1.2
x1200_1200 i1200_1200 o1200_1200 sample vdda 0 tgate
.control
set num_threads=1
tran 1n 1u

* OFF-CURRENT
let imax = 0
meas tran i0_0 avg i(vo0_0) from=200n to=1u
let i0_0n = abs(i0_0) * 1e9
echo "i_off_0_0_na = $&i0_0n"
if i0_0n > imax
  let imax = i0_0n
end
meas tran i0_600 avg i(vo0_600) from=200n to=1u
let i0_600n = abs(i0_600) * 1e9
echo "i_off_0_600_na = $&i0_600n"
if i0_600n > imax
  let imax = i0_600n
end
meas tran i0_1200 avg i(vo0_1200) from=200n to=1u
let i0_1200n = abs(i0_1200) * 1e9
echo "i_off_0_1200_na = $&i0_1200n"
if i0_1200n > imax
  let imax = i0_1200n
end
meas tran i600_0 avg i(vo600_0) from=200n to=1u
let i600_0n = abs(i600_0) * 1e9
echo "i_off_600_0_na = $&i600_0n"
if i600_0n > imax
  let imax = i600_0n
end
meas tran i600_600 avg i(vo600_600) from=200n to=1u
let i600_600n = abs(i600_600) * 1e9
echo "i_off_600_600_na = $&i600_600n"
if i600_600n > imax
  let imax = i600_600n
end
meas tran i600_1200 avg i(vo600_1200) from=200n to=1u
let i600_1200n = abs(i600_1200) * 1e9
echo "i_off_600_1200_na = $&i600_1200n"
if i600_1200n > imax
  let imax = i600_1200n
end
meas tran i1200_0 avg i(vo1200_0) from=200n to=1u
let i1200_0n = abs(i1200_0) * 1e9
echo "i_off_1200_0_na = $&i1200_0n"
if i1200_0n > imax
  let imax = i1200_0n
end
meas tran i1200_600 avg i(vo1200_600) from=200n to=1u
let i1200_600n = abs(i1200_600) * 1e9
echo "i_off_1200_600_na = $&i1200_600n"
if i1200_600n > imax
  let imax = i1200_600n
end
meas tran i1200_1200 avg i(vo1200_1200) from=200n to=1u
let i1200_1200n = abs(i1200_1200) * 1e9
echo "i_off_1200_1200_na = $&i1200_1200n"
if i1200_1200n > imax
  let imax = i1200_1200n
end
echo "i_off_max_na = $&imax"

* POWER-DOWN SUPPLY
* Nine switches share vdda; the pair of one converter is two of them
meas tran ivdda avg i(vdda) from=200n to=1u
let ipair = abs(ivdda) * 2 / 9 * 1e6
echo "i_pd_pair_ua = $&ipair"

* PLATE CAPACITANCE
* What the off switch adds to the top plate at 0.6 V, input at 0.6 V
ac lin 1 1meg 1meg
let cout = abs(imag(i(vo600_600))) / (2 * pi * 1e6) * 1e15
echo "c_out_ff = $&cout"
.endc
.end
