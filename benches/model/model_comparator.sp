model_comparator: trip point against input common mode and input-referred noise, for the model
.option method=gear

* BIAS AND EQUALISATION
* The bias starts from its operating point (EN high from the start), so that each trial is one
* decision cycle. The converter's timing: CLK rises at 0, the plates step, EQR is high in the
* high half, LCLK in the low half; OUTP is read just before the next CLK edge.
vdda vdda 0 {vdd}
ven en 0 {vdd}
xb en ibias vdda 0 bias
cbl ibias 0 20f
vpd pd 0 0
vlc lclk_s 0 pwl(0 0 31.25n 0 31.45n {vdd})
rlc lclk_s lclk 50
veqr eqr_s 0 pwl(0 0 0.2n 0 0.4n {vdd} 31.25n {vdd} 31.45n 0)
reqr eqr_s eqr 50
xeq eqr eqp vdda 0 eqgen

* TOP PLATES
* The P plate steps down 4 mV to its trial value as a DAC step does. Each plate's level is a
* plain DC source, altered between trials, so that the circuit is never reloaded.
vpl inp_l 0 dc 0.6 ac 1
vpstep inp_s inp_l pwl(0 4m 0.3n 4m 0.5n 0)
vnl inn_s 0 dc 0.6
rp inp_s inp 100
rn inn_s inn 100
cp inp 0 12.3p
cn inn 0 12.3p

.include $ROOT/spice/comparator.spice
xc inp inn lclk eqp pd ibias outp outn vdda 0 comparator

.control
set num_threads=1

* TRIP POINT BY BISECTION
* Over +-8 mV, 10 steps after the two end checks; every trial starts from the operating point
* (0.1 ns steps read the same trip points as 0.05 ns within 0.02 mV, on one tt sample).
* Values kept across trials are string variables, because each tran opens a new plot.
foreach cmv 0 0.2 0.4 0.65
  set lo = -8m
  set hi = 8m
  let vpv = $cmv + $lo / 2
  let vnv = $cmv - $lo / 2
  alter vpl dc = vpv
  alter vnl dc = vnv
  tran 0.1n 61n
  let vh = vecmax(v(lclk)) / 2
  set vh = "$&vh"
  meas tran vlo find v(outp) at=60n
  set vlo = "$&vlo"
  let vpv = $cmv + $hi / 2
  let vnv = $cmv - $hi / 2
  alter vpl dc = vpv
  alter vnl dc = vnv
  tran 0.1n 61n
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
    while $k < 10
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      let vpv = $cmv + $mid / 2
      let vnv = $cmv - $mid / 2
      alter vpl dc = vpv
      alter vnl dc = vnv
      tran 0.1n 61n
      meas tran vm find v(outp) at=60n
      if vm > $vh
        set hi = $mid
      else
        set lo = $mid
      end
      let k = $k + 1
      set k = "$&k"
    end
    let vos = ($lo + $hi) / 2
    echo "trip $cmv $&vos"
  else
    echo "trip $cmv failed: the ends of the search do not decide opposite ways"
  end
end

* NOISE
* Preamp output, equalisation off, latch in reset, at input common modes 0.3 V and 0.6 V; the
* input-referred density at 10 MHz (the eleventh point), above the flicker corner. A noise run
* leaves its integrated plot current; the spectra are in the one before.
foreach cmv 0.3 0.6
  alter vpl dc = $cmv
  alter vnl dc = $cmv
  noise v(xc.pop, xc.pon) vpl dec 10 1meg 100meg
  setplot previous
  let dens = inoise_spectrum[10]
  let f = frequency[10]
  echo "noise $cmv $&f $&dens"
end
.endc
.end
