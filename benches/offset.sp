offset: comparator input-referred offset at input common modes 0 V and 0.6 V, converter timing
.option method=gear

* BIAS AND EQUALISATION
* The bias starts from its operating point (EN high from the start), so that each trial is one
* decision cycle: CLK rises at 0 and the plates step, EQR is high in the high half, LCLK in the
* low half, and OUTP is read just before the next CLK edge.
vdda vdda 0 {vdd}
ven en 0 {vdd}
xb en ibias vdda 0 bias
cbl ibias 0 20f
vpd pd 0 0

* CLOCKS
vlc lclk_s 0 pwl(0 0 31.25n 0 31.45n {vdd})
rlc lclk_s lclk 50
veqr eqr_s 0 pwl(0 0 0.2n 0 0.4n {vdd} 31.25n {vdd} 31.45n 0)
reqr eqr_s eqr 50
xeq eqr eqp vdda 0 eqgen

* TOP PLATES
* The INP plate steps down 4 mV to its trial value with the plates, as a DAC step does. Each
* plate's level is a plain DC source, altered between trials, so that the circuit is never
* reloaded.
vpl inp_l 0 0
vpstep inp_s inp_l pwl(0 4m 0.3n 4m 0.5n 0)
vnl inn_s 0 0
rp inp_s inp 100
rn inn_s inn 100
cp inp 0 12.3p
cn inn 0 12.3p

.include $ROOT/spice/comparator.spice
xc inp inn lclk eqp pd ibias outp outn vdda 0 comparator
.save v(lclk) v(outp)

.control
* Values kept across trials are string variables: each tran opens a new plot, and vectors of
* one plot are not seen from the next.
set num_threads=1

* TRIP POINT BY BISECTION
* Over +-20 mV, 12 steps after the two end checks, reading OUTP just before LCLK falls.
foreach cmv 0 0.6
  set lo = -20m
  set hi = 20m
  let vpv = $cmv + $lo / 2
  let vnv = $cmv - $lo / 2
  alter vpl dc = vpv
  alter vnl dc = vnv
  tran 0.05n 61n
  let vh = vecmax(v(lclk)) / 2
  set vh = "$&vh"
  meas tran vlo find v(outp) at=60n
  set vlo = "$&vlo"
  let vpv = $cmv + $hi / 2
  let vnv = $cmv - $hi / 2
  alter vpl dc = vpv
  alter vnl dc = vnv
  tran 0.05n 61n
  meas tran vhi find v(outp) at=60n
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
      let vpv = $cmv + $mid / 2
      let vnv = $cmv - $mid / 2
      alter vpl dc = vpv
      alter vnl dc = vnv
      tran 0.05n 61n
      meas tran vm find v(outp) at=60n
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
