comparator: decision time for 1.2 mV at the preamp input (plan's review, R5)
* bias + preamp + latch (the comparator level, with its wire loads). Each input is a top plate:
* 12.3 pF, fed from its source through 100 ohm. EN rises at 10 ns (1 ns edge, 50 ohm); LCLK comes
* through 50 ohm with 0.2 ns edges, high for 31 ns every 100 ns from 400 ns. The input changes
* 50 ns before each LCLK edge:
*   400 ns: -10 mV at common mode 0 V (sets OUTN high, not judged)
*   500 ns: +1.2 mV at 0 V    600 ns: -1.2 mV at 0 V
*   700 ns: +1.2 mV at 0.6 V  800 ns: -1.2 mV at 0.6 V
* Each decision time runs from LCLK crossing VDDA/2 to the right output crossing VDDA/2; a wrong
* or missing decision prints 1000. Prints t_dec_ns (the worst of the four) and each one.
.option method=gear
vdda vdda 0 {vdd}
ven en_s 0 pwl(0 0 10n 0 11n {vdd})
ren en_s en 50
vlc lclk_s 0 pwl(0 0 400n 0 400.2n {vdd} 431n {vdd} 431.2n 0
+ 500n 0 500.2n {vdd} 531n {vdd} 531.2n 0 600n 0 600.2n {vdd} 631n {vdd} 631.2n 0
+ 700n 0 700.2n {vdd} 731n {vdd} 731.2n 0 800n 0 800.2n {vdd} 831n {vdd} 831.2n 0)
rlc lclk_s lclk 50
* differential input: vp = cm + vd/2, vn = cm - vd/2
vp inp_s 0 pwl(0 -5m 450n -5m 450.2n 0.6m 550n 0.6m 550.2n -0.6m 650n -0.6m 650.2n 0.6006 750n 0.6006 750.2n 0.5994)
vn inn_s 0 pwl(0 5m 450n 5m 450.2n -0.6m 550n -0.6m 550.2n 0.6m 650n 0.6m 650.2n 0.5994 750n 0.5994 750.2n 0.6006)
rp inp_s inp 100
rn inn_s inn 100
cp inp 0 12.3p
cn inn 0 12.3p
vpd pd 0 0
xb en ibias vdda 0 bias
cbl ibias 0 20f
.include $ROOT/spice/comparator.spice
xc inp inn lclk pd ibias outp outn vdda 0 comparator
.save v(lclk) v(outp) v(outn) v(inp) v(inn)
.control
set num_threads=1
tran 0.02n 900n
let vh = vecmax(v(lclk)) / 2
let worst = 0
foreach k 1 2 3 4
  if $k = 1
    let t0 = 500n
  end
  if $k = 2
    let t0 = 600n
  end
  if $k = 3
    let t0 = 700n
  end
  if $k = 4
    let t0 = 800n
  end
  let tend = t0 + 30n
  meas tran tl when v(lclk)=$&vh rise=1 from=$&t0
  meas tran vpe find v(outp) at=$&tend
  meas tran vne find v(outn) at=$&tend
  let td = 1000
  if ($k = 1) or ($k = 3)
    if (vpe > vh) and (vne < vh)
      meas tran tx when v(outp)=$&vh rise=1 from=$&t0
      let td = (tx - tl) * 1e9
    end
  else
    if (vne > vh) and (vpe < vh)
      meas tran tx when v(outn)=$&vh rise=1 from=$&t0
      let td = (tx - tl) * 1e9
    end
  end
  echo "t_dec_$k = $&td"
  if td > worst
    let worst = td
  end
end
echo "t_dec_ns = $&worst"
.endc
.end
