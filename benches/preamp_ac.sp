preamp_ac: preamp gain and bandwidth over input common mode (plan's review, R2 and R5)
* The bias (EN high) feeds the preamp through its 20 fF bias line; the preamp is loaded by the
* latch in reset (LCLK low), inside the comparator level with its wire loads. Input common mode
* 0, 0.15, 0.3, 0.45, 0.6 and 0.65 V; small-signal differential input.
* Prints gain_min (V/V, the least low-frequency gain), tau_ns_max (1 / (2 pi f-3dB), the worst),
* i_preamp_ua (the comparator's supply at common mode 0.6 V: tail and mirror reference; the
* latch draws no static current), and gain and tau at each common mode.
vbsup vbsup 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 {vdd}
xb en ibias vbsup 0 bias
cbl ibias 0 20f
vinp inp 0 dc 0.6 ac 0.5
vinn inn 0 dc 0.6 ac 0.5 180
vlclk lclk 0 0
vpd pd 0 0
.include $ROOT/spice/comparator.spice
xc inp inn lclk pd ibias outp outn vdda 0 comparator
* the latch's SR hold has a metastable operating point: start it on one side
.nodeset v(xc.xla.q)=0 v(xc.xla.qb)={vdd}
.control
set num_threads=1
let gmin = 1e9
let tmax = 0
foreach cm 0 0.15 0.3 0.45 0.6 0.65
  alter vinp dc = $cm
  alter vinn dc = $cm
  op
  print v(xc.pop) v(xc.xpa.tail) i(vdda)
  ac dec 20 1k 10g
  let vd = mag(v(xc.pop) - v(xc.pon))
  meas ac g0 find vd at=1k
  let g3 = g0 / sqrt(2)
  meas ac f3 when vd=$&g3 fall=1
  let tau = 1e9 / (2 * 3.14159265 * f3)
  echo "cm $cm: gain $&g0, tau $&tau ns"
  if g0 < gmin
    let gmin = g0
  end
  if tau > tmax
    let tmax = tau
  end
end
alter vinp dc = 0.6
alter vinn dc = 0.6
op
let ipa = -i(vdda) * 1e6
print v(xc.pop) v(xc.pon) v(xc.xpa.tail) v(ibias)
echo "gain_min = $&gmin"
echo "tau_ns_max = $&tmax"
echo "i_preamp_ua = $&ipa"
.endc
.end
