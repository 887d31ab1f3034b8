tgate_ron: sampling switch on-resistance over the input range (plan's review, R1)
* SAMPLE high; IN swept 0 to 1.2 V; 10 uA drawn out of OUT; Ron = (V(IN) - V(OUT)) / 10 uA.
* Prints ron_max_ohm, ron_min_ohm, and tau_spread_ns = (max - min) x Cs (12.3 pF a side).
.option method=gear
vdda vdda 0 {vdd}
vs sample 0 {vdd}
vin in 0 0
it out 0 10u
xsw in out sample vdda 0 tgate
.control
set num_threads=1
dc vin 0 1.2 0.01
let ron = (v(in) - v(out)) / 10u
let rmax = vecmax(ron)
let rmin = vecmin(ron)
let spread = (rmax - rmin) * 12.3e-12 * 1e9
echo "ron_max_ohm = $&rmax"
echo "ron_min_ohm = $&rmin"
echo "tau_spread_ns = $&spread"
.endc
.end
