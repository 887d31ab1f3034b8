offset: comparator input-referred offset at input common mode 0 V (plan's review, R5 and R9)
* bias + comparator level, inputs as top plates (12.3 pF through 100 ohm), common mode 0 V,
* differential input vd (INP = vd/2, INN = -vd/2). Each trial: EN rises at 10 ns, one LCLK pulse
* at 300 ns (31 ns, 0.2 ns edges, 50 ohm), OUTP read at 330 ns. A bisection on vd over +-40 mV,
* 14 trials after the two end checks (resolution 5 uV), with alterparam and reset: the run keeps
* its mismatch sample across them. Prints vos_mv, the vd at which the decision turns; if the ends
* do not decide opposite ways, no figure is printed and the run fails.
.option method=gear
.param vd=0
vdda vdda 0 {vdd}
ven en_s 0 pwl(0 0 10n 0 11n {vdd})
ren en_s en 50
vlc lclk_s 0 pwl(0 0 300n 0 300.2n {vdd} 331n {vdd} 331.2n 0)
rlc lclk_s lclk 50
vp inp_s 0 {vd/2}
vn inn_s 0 {-vd/2}
rp inp_s inp 100
rn inn_s inn 100
cp inp 0 12.3p
cn inn 0 12.3p
vpd pd 0 0
xb en ibias vdda 0 bias
cbl ibias 0 20f
.include $ROOT/spice/comparator.spice
xc inp inn lclk pd ibias outp outn vdda 0 comparator
.save v(lclk) v(outp) v(outn)
.control
* values kept across trials are string variables: each tran opens a new plot, and vectors
* made in one plot are not seen from the next
set num_threads=1
set lo = -40m
set hi = 40m
alterparam vd = -40m
reset
tran 0.05n 335n
let vh = vecmax(v(lclk)) / 2
set vh = $&vh
meas tran vlo find v(outp) at=330n
set vlo = $&vlo
alterparam vd = 40m
reset
tran 0.05n 335n
meas tran vhi find v(outp) at=330n
set ok = 0
if vhi > $vh
  if $vlo < $vh
    set ok = 1
  end
end
if $ok = 1
  let k = 0
  set k = 0
  while $k < 14
    let mid = ($lo + $hi) / 2
    set mid = $&mid
    alterparam vd = $mid
    reset
    tran 0.05n 335n
    meas tran vm find v(outp) at=330n
    if vm > $vh
      set hi = $mid
    else
      set lo = $mid
    end
    let k = $k + 1
    set k = $&k
  end
  let vos = ($lo + $hi) / 2 * 1000
  echo "vos_mv = $&vos"
else
  echo "offset: the ends of the search do not decide opposite ways"
end
.endc
.end
