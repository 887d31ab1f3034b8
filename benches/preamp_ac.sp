preamp_ac: preamp gain, time constant, input capacitance and gain at the latch clock edge
.param vd=0 cm=0
vbsup vbsup 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 {vdd}
xb en ibias vbsup 0 bias
cbl ibias 0 20f
vpd pd 0 0

* CLOCKS
* Both sit low in the small-signal runs, so EQ is open there.
vlc lclk_s 0 pwl(0 0 281.25n 0 281.45n {vdd} 312.5n {vdd} 312.7n 0)
rlc lclk_s lclk 50
veqr eqr_s 0 pwl(0 0 251n 0 251.2n {vdd} 282.25n {vdd} 282.45n 0)
reqr eqr_s eqr 50
xeq eqr eqp vdda 0 eqgen

* INPUTS
vinp inp_s 0 dc 0.6 ac 0.5 pwl(0 {cm} 251n {cm} 251.2n {cm+vd/2})
vinn inn_s 0 dc 0.6 ac 0.5 180 pwl(0 {cm} 251n {cm} 251.2n {cm-vd/2})
rinp inp_s inp 100
rinn inn_s inn 100

.include $ROOT/spice/comparator.spice
xc inp inn lclk eqp pd ibias outp outn vdda 0 comparator
* The SR hold has a metastable operating point: start it on one side.
.nodeset v(xc.xla.q)=0 v(xc.xla.qb)={vdd}

.control
set num_threads=1

* GAIN AND TIME CONSTANT
let gainmin = 1e9
let taumax = 0
foreach cmv 0 0.15 0.3 0.45 0.6 0.65
  alter vinp dc = $cmv
  alter vinn dc = $cmv
  op
  ac dec 20 1k 10g
  let vdo = mag(v(xc.pop) - v(xc.pon))
  meas ac g0 find vdo at=1k
  let g3 = g0 / sqrt(2)
  meas ac f3 when vdo=$&g3 fall=1
  let tau = 1e9 / (2 * 3.14159265 * f3)
  echo "cm $cmv: gain $&g0, tau $&tau ns"
  if g0 < gainmin
    let gainmin = g0
  end
  if tau > taumax
    let taumax = tau
  end
end
set gainmin = "$&gainmin"
set taumax = "$&taumax"

* SUPPLY
alter vinp dc = 0.6
alter vinn dc = 0.6
op
let ipa = -i(vdda) * 1e6
set ipa = "$&ipa"

* GAIN AT THE LATCH CLOCK EDGE
* The output difference is read just before LCLK rises, for +-1 mV stepped with the plates.
* cin_ff is the charge drawn into INP while EQ is high, over the step, at common mode 0 V.
set glmin = 1e9
foreach cmv 0 0.65
  alterparam cm = $cmv
  alterparam vd = 1m
  reset
  tran 0.05n 282n
  let dout = v(xc.pop) - v(xc.pon)
  meas tran dpos find dout at=281.2n
  meas tran qpos integ i(vinp) from=250n to=259n
  set dpos = "$&dpos"
  set qpos = "$&qpos"
  alterparam vd = -1m
  reset
  tran 0.05n 282n
  let dout = v(xc.pop) - v(xc.pon)
  meas tran dneg find dout at=281.2n
  meas tran qneg integ i(vinp) from=250n to=259n
  let gl = ($dpos - dneg) / 2m
  let cin = abs($qpos - qneg) / 1m * 1e15
  if $cmv = 0
    set cin = "$&cin"
  end
  echo "cm $cmv: gain at LCLK $&gl"
  if gl < $glmin
    set glmin = "$&gl"
  end
end

echo "gain_min = $gainmin"
echo "tau_ns_max = $taumax"
echo "gain_lclk = $glmin"
echo "cin_ff = $cin"
echo "i_preamp_ua = $ipa"
.endc
.end
