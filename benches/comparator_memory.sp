comparator_memory: trip-point shift after a 600 mV decision against that after a 2 mV one
.option method=gear
.param x=0 sp=0 sn=0 cm=0.32 cs=11.8p cpx=0.1p
* kstep makes a bottom-plate step move its top plate by sp against the preamp gate (0.27 pF)
.param kstep={(cs + cpx + 0.27p) / cs}
vdda vdda 0 {vdd}
ven en 0 {vdd}
xb en ibias vdda 0 bias
cbl ibias 0 20f
vpd pd 0 0

* CLOCKS
vlc lclk_s 0 pwl(0 0 51.25n 0 51.45n {vdd} 82.5n {vdd} 82.7n 0 113.75n 0 113.95n {vdd} 145n {vdd} 145.2n 0)
rlc lclk_s lclk 50
veqr eqr_s 0 pwl(0 0 21n 0 21.2n {vdd} 52.25n {vdd} 52.45n 0 83.5n 0 83.7n {vdd} 114.75n {vdd}
+ 114.95n 0 146n 0 146.2n {vdd})
reqr eqr_s eqr 50
xeq eqr eqp vdda 0 eqgen

* TOP PLATES
* Each plate floats on its sampling capacitor, so charge that the comparator leaves on it stays.
* 0.5 ns after LCLK falls the high side's bottom plate steps down by sp or sn, as the DAC does.
vbp botp_s 0 pwl(0 1.2 83n 1.2 83.2n {1.2 - sp*kstep})
rbp botp_s botp 50
csp inp botp {cs}
cpp inp 0 {cpx}
rtp inp tp_dc 1e12
vtp tp_dc 0 {cm + x/2 + sp}
vbn botn_s 0 pwl(0 1.2 83n 1.2 83.2n {1.2 - sn*kstep})
rbn botn_s botn 50
csn inn botn {cs}
cpn inn 0 {cpx}
rtn inn tn_dc 1e12
vtn tn_dc 0 {cm - x/2 + sn}

.include $ROOT/spice/comparator.spice
xc inp inn lclk eqp pd ibias outp outn vdda 0 comparator
.save v(lclk) v(outp) v(inp) v(inn)

.control
* Values kept across trials are string variables: each tran opens a new plot.
set num_threads=1
set kickmax = 0
set allok = 1
foreach case 1 2 3 4
  if $case = 1
    alterparam sp = 0.6
    alterparam sn = 0
  end
  if $case = 2
    alterparam sp = 2m
    alterparam sn = 0
  end
  if $case = 3
    alterparam sp = 0
    alterparam sn = 0.6
  end
  if $case = 4
    alterparam sp = 0
    alterparam sn = 2m
  end

  * TRIP POINT OF THE SECOND DECISION
  * It is read as the top-plate difference at its LCLK edge. kick_mv is what that decision and
  * the next EQ pulse leave on the plates.
  set lo = -12m
  set hi = 12m
  alterparam x = $lo
  reset
  tran 0.05n 165n
  let vh = vecmax(v(lclk)) / 2
  set vh = "$&vh"
  let vtd = v(inp) - v(inn)
  meas tran vlo find v(outp) at=144n
  meas tran tdlo find vtd at=113.6n
  set vlo = "$&vlo"
  set tdlo = "$&tdlo"
  alterparam x = $hi
  reset
  tran 0.05n 165n
  let vtd = v(inp) - v(inn)
  meas tran vhi find v(outp) at=144n
  meas tran tdhi find vtd at=113.6n
  set tdhi = "$&tdhi"
  set ok = 0
  if vhi > $vh
    if $vlo < $vh
      set ok = 1
    end
  end
  if $ok = 0
    echo "comparator_memory: the ends of the search do not decide opposite ways in case $case"
    set allok = 0
  end
  let k = 0
  set k = 0
  while $k < 13
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam x = $mid
    reset
    tran 0.05n 165n
    let vtd = v(inp) - v(inn)
    meas tran vm find v(outp) at=144n
    meas tran tdm find vtd at=113.6n
    meas tran tdc find vtd at=165n
    let kick = abs(tdc - tdm) * 1000
    if kick > $kickmax
      set kickmax = "$&kick"
    end
    if vm > $vh
      set hi = $mid
      set tdhi = "$&tdm"
    else
      set lo = $mid
      set tdlo = "$&tdm"
    end
    let k = $k + 1
    set k = "$&k"
  end
  let trip = ($tdlo + $tdhi) / 2 * 1000
  if $case = 1
    set trip1 = "$&trip"
  end
  if $case = 2
    set trip2 = "$&trip"
  end
  if $case = 3
    set trip3 = "$&trip"
  end
  if $case = 4
    set trip4 = "$&trip"
  end
  echo "case $case: trip $&trip mV"
end

let shiftpos = $trip1 - $trip2
let shiftneg = $trip3 - $trip4
echo "shift_pos_mv = $&shiftpos"
echo "shift_neg_mv = $&shiftneg"
let memory = abs(shiftpos)
if abs(shiftneg) > memory
  let memory = abs(shiftneg)
end
if $allok = 1
  echo "memory_mv = $&memory"
  echo "kick_mv = $kickmax"
end
.endc
.end
