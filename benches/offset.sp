offset: comparator input-referred offset at input common modes 0 V and 0.6 V, converter timing
.option method=gear
.param vd=0 cm=0
vdda vdda 0 {vdd}
ven en_s 0 pwl(0 0 10n 0 11n {vdd})
ren en_s en 50
xb en ibias vdda 0 bias
cbl ibias 0 20f
vpd pd 0 0

* CLOCKS
vlc lclk_s 0 pwl(0 0 281.25n 0 281.45n {vdd} 312.5n {vdd} 312.7n 0)
rlc lclk_s lclk 50
veqr eqr_s 0 pwl(0 0 251n 0 251.2n {vdd} 282.25n {vdd} 282.45n 0)
reqr eqr_s eqr 50
xeq eqr eqp vdda 0 eqgen

* TOP PLATES
* The INP plate steps down 4 mV to its trial value with the plates, as a DAC step does.
vp inp_s 0 pwl(0 {cm+vd/2+4m} 251n {cm+vd/2+4m} 251.2n {cm+vd/2})
vn inn_s 0 {cm-vd/2}
rp inp_s inp 100
rn inn_s inn 100
cp inp 0 12.3p
cn inn 0 12.3p

.include $ROOT/spice/comparator.spice
xc inp inn lclk eqp pd ibias outp outn vdda 0 comparator
.save v(lclk) v(outp)

.control
* Values kept across trials are string variables: each tran opens a new plot, and vectors of
* one plot are not seen from the next. alterparam and reset keep the sample's mismatch.
set num_threads=1

* TRIP POINT BY BISECTION
* Over +-20 mV, 12 steps after the two end checks, reading OUTP just before LCLK falls.
foreach cmv 0 0.6
  alterparam cm = $cmv
  set lo = -20m
  set hi = 20m
  alterparam vd = $lo
  reset
  tran 0.05n 312n
  let vh = vecmax(v(lclk)) / 2
  set vh = "$&vh"
  meas tran vlo find v(outp) at=311n
  set vlo = "$&vlo"
  alterparam vd = $hi
  reset
  tran 0.05n 312n
  meas tran vhi find v(outp) at=311n
  set ok = 0
  if vhi > $vh
    if $vlo < $vh
      set ok = 1
    end
  end
  if $ok = 1
    let k = 0
    set k = 0
    while $k < 12
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      alterparam vd = $mid
      reset
      tran 0.05n 312n
      meas tran vm find v(outp) at=311n
      if vm > $vh
        set hi = $mid
      else
        set lo = $mid
      end
      let k = $k + 1
      set k = "$&k"
    end
    let vos = ($lo + $hi) / 2 * 1000
    if $cmv = 0
      echo "vos_mv = $&vos"
    else
      echo "vos_cm06_mv = $&vos"
    end
  else
    echo "offset: the ends of the search at common mode $cmv do not decide opposite ways"
  end
end
.endc
.end
