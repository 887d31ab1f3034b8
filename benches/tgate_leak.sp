tgate_leak: sampling switch off-state current into the held top plate (second review, case 1)
* SAMPLE low. Nine copies of the switch, IN and OUT each at 0, 0.6 or 1.2 V, OUT held by a
* source whose current is read: channel and junction leakage together, the current that makes
* the held top plate droop. Taken from a transient (a 200 ns settle, then the mean over 800 ns),
* never from .op. Budget: 1/8 LSB (0.29 mV) on 12.3 pF in 700 ns allows 5 nA.
* Prints i_off_max_na, the largest magnitude, and i_off_IN_OUT_na for each pair (mV).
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
vo600_600 o600_600 0 0.6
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
.endc
.end
