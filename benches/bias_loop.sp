bias_loop: the beta multiplier's positive loop gain, loop broken at M2's gate
* A bench-only 1 GH inductor closes the loop for DC (6 Gohm above 1 Hz against about 20 kohm),
* and a 1 F capacitor feeds the test signal into NAG. T(f) = V(NA) / V(NAG).
vdda vdda 0 {vdd}
vbsup vbsup 0 {vdd}
ven en 0 {vdd}
.include $ROOT/spice/bias.spice
xb en ibias nag na vbsup 0 bias_core
lbrk na nag 1e9
cinj nag src 1
vsrc src 0 dc 0 ac 1
cbl ibias 0 20f
vinp inp 0 0.3
vinn inn 0 0.3
vpd pd 0 0
xpa inp inn outp outn ibias pd 0 vdda 0 preamp
.control
set num_threads=1
op
print v(na) v(nag) v(xb.pb)
ac dec 20 1 10g
let tdb = db(v(na) / v(nag))
meas ac pk max tdb
meas ac g0 find tdb at=1
echo "peak_gain_db = $&pk"
echo "dc_gain_db = $&g0"
.endc
.end
