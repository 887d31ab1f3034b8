comparator: decision time for 1.2 mV at input common modes 0 V and 0.6 V, converter timing
.option method=gear
vdda vdda 0 {vdd}
ven en_s 0 pwl(0 0 10n 0 11n {vdd})
ren en_s en 50
xb en ibias vdda 0 bias
cbl ibias 0 20f
vpd pd 0 0

* CLOCKS
vlc lclk_s 0 pwl(0 0 431.25n 0 431.45n {vdd} 462.5n {vdd} 462.7n 0
+ 493.75n 0 493.95n {vdd} 525n {vdd} 525.2n 0 556.25n 0 556.45n {vdd} 587.5n {vdd} 587.7n 0
+ 618.75n 0 618.95n {vdd} 650n {vdd} 650.2n 0 681.25n 0 681.45n {vdd} 712.5n {vdd} 712.7n 0
+ 743.75n 0 743.95n {vdd} 775n {vdd} 775.2n 0)
rlc lclk_s lclk 50
veqr eqr_s 0 pwl(0 0 401n 0 401.2n {vdd} 432.25n {vdd} 432.45n 0
+ 463.5n 0 463.7n {vdd} 494.75n {vdd} 494.95n 0 526n 0 526.2n {vdd} 557.25n {vdd} 557.45n 0
+ 588.5n 0 588.7n {vdd} 619.75n {vdd} 619.95n 0 651n 0 651.2n {vdd} 682.25n {vdd} 682.45n 0
+ 713.5n 0 713.7n {vdd} 744.75n {vdd} 744.95n 0)
reqr eqr_s eqr 50
xeq eqr eqp vdda 0 eqgen

* TOP PLATES
* -10 mV at 0 V to set OUTN, then +-1.2 mV at 0 V and at 0.6 V (judged), then +10 uV at 0 V,
* where the latch regenerates slowest (not judged).
vp inp_s 0 pwl(0 -5m 463.5n -5m 463.7n 0.6m 526n 0.6m 526.2n -0.6m 588.5n -0.6m 588.7n 0.6006
+ 651n 0.6006 651.2n 0.5994 713.5n 0.5994 713.7n 5u)
vn inn_s 0 pwl(0 5m 463.5n 5m 463.7n -0.6m 526n -0.6m 526.2n 0.6m 588.5n 0.6m 588.7n 0.5994
+ 651n 0.5994 651.2n 0.6006 713.5n 0.6006 713.7n -5u)
rp inp_s inp 100
rn inn_s inn 100
cp inp 0 12.3p
cn inn 0 12.3p

.include $ROOT/spice/comparator.spice
xc inp inn lclk eqp pd ibias outp outn vdda 0 comparator
.save v(lclk) v(outp) v(outn) v(xc.xla.x1b) v(xc.xla.x2b) v(eqp)

.control
set num_threads=1
tran 0.02n 777n
let vh = vecmax(v(lclk)) / 2

* DECISION TIMES
let worst = 0
let k = 1
while k <= 4
  let t0 = 462.5n + (k - 1) * 62.5n
  let tend = t0 + 61.5n
  meas tran tl when v(lclk)=$&vh rise=1 from=$&t0
  meas tran vpe find v(outp) at=$&tend
  meas tran vne find v(outn) at=$&tend
  let td = 1000
  if (k = 1) or (k = 3)
    if (vpe > vh) and (vne < vh)
      meas tran tx when v(outp)=$&vh rise=1 from=$&tl
      let td = (tx - tl) * 1e9
    end
  else
    if (vne > vh) and (vpe < vh)
      meas tran tx when v(outn)=$&vh rise=1 from=$&tl
      let td = (tx - tl) * 1e9
    end
  end
  echo "t_dec_$&k = $&td"
  if td > worst
    let worst = td
  end
  let k = k + 1
end
echo "t_dec_ns = $&worst"

* EQUALISATION PULSE
* Its end, from the start of the cycle (the CLK edge); it must come before LCLK with room for the
* preamp to build its output.
meas tran teqend when v(eqp)=$&vh fall=1 from=462.5n
let eq_end_ns = (teqend - 462.5n) * 1e9
echo "eq_end_ns = $&eq_end_ns"

* SET AND RESET EXCLUSIVE
* How far below VDDA both active-low inputs of the SR hold are pulled at the same moment. A value
* past the NAND threshold would set both outputs high; during a normal flip it stays near 0.
let setdepth = vecmax(v(lclk)) - v(xc.xla.x2b)
let resetdepth = vecmax(v(lclk)) - v(xc.xla.x1b)
let both = (setdepth + resetdepth - abs(setdepth - resetdepth)) / 2
meas tran sr_both_set_v max both from=431n to=777n
.endc
.end
