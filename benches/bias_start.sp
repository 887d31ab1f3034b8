bias_start: bias start-up from the power-down state
* EN low for 1 us: the state power-down leaves, reached by simulation, not by initial conditions.
* The settling time runs from EN crossing VDDD/2 to the IBIAS current staying within 2 % of its
* value at 3 us.
.option method=gear
vdda vdda 0 {vdd}
vbsup vbsup 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.001u {vddd})
ren en_src en 50
xb en ibias_b vbsup 0 bias
vmeas ibias ibias_b 0
cbl ibias 0 20f
vinp inp 0 0.3
vinn inn 0 0.3
vpd pd 0 0
xpa inp inn outp outn ibias pd 0 vdda 0 preamp
.save i(vmeas) i(vbsup) v(en)
.control
set num_threads=1
tran 1n 3u
let ib = i(vmeas)
meas tran ifin find ib at=2.99u
meas tran ioff avg i(vbsup) from=0.5u to=0.99u
meas tran isup avg i(vbsup) from=2.8u to=3u
let vh = vecmax(v(en)) / 2
meas tran ten when v(en)=$&vh rise=1
let err = abs(ib - ifin) - 0.02*abs(ifin)
meas tran tlast when err=0 cross=LAST from=1u to=2.99u
let ts = (tlast - ten) * 1e9
let ibu = abs(ifin) * 1e6
let isu = abs(isup) * 1e6
let ion = abs(ioff) * 1e9
echo "t_settle_ns = $&ts"
echo "i_bias_ua = $&ibu"
echo "i_vdda_ua = $&isu"
echo "i_off_na = $&ion"
.endc
.end
