tgate_stress: bootstrapped switch, largest voltage across device terminals and largest junction forward bias on a 490 kHz tone
.option method=gear

* SUPPLIES
vdda vdda 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 50

* SAMPLE from a logic buffer, 1 MS/s, track 312.5 ns
vsam sraw 0 pulse(0 {vdd} 687.5n 1n 1n 311.5n 1u)
xdrv sraw sample vdda 0 sample_buffer

* TONE SIDE
* 0.6 V +- 0.567 V at 490 kHz through 50 ohm. The phase puts the input 0.98 V and 0.99 V above
* the held plate at the second and fourth track starts. The plates stay at VREF in hold.
vtone tone_src 0 sin(0.6 0.567 490k 0 0 315)
rtone tone_src in 50
xsw in out sample vdda 0 tgate
xdac 0 0 0 0 0 0 0 0 0 in sample b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vref vdda 0 cdac_drv
xarr out b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac_array
cwire out 0 60f
cpre out 0 0.27p

* DC SIDE at 1.2 V
* dc_in is swept below VSS for the inputs' absolute rating (--at dc_in=...)
.param dc_in=1.2
vdc dc_src 0 {dc_in}
rdc dc_src ind 50
xswd ind outd sample vdda 0 tgate
xdacd 0 0 0 0 0 0 0 0 0 ind sample c8 c7 c6 c5 c4 c3 c2 c1 c0 cd vref vdda 0 cdac_drv
xarrd outd c8 c7 c6 c5 c4 c3 c2 c1 c0 cd cdac_array
cwired outd 0 60f
cpred outd 0 0.27p

.include $ROOT/benches/sample_buffer.spice

.save v(in) v(out) v(ind) v(outd) v(vdda) v(xsw.g) v(xswd.g) v(xsw.ct) v(xswd.ct) v(xsw.cb) v(xswd.cb) v(xsw.x) v(xswd.x) v(xsw.n1) v(xswd.n1) v(xsw.bst) v(xswd.bst) v(xsw.bstb) v(xswd.bstb) v(xsw.bstd) v(xswd.bstd) v(xsw.sb) v(xswd.sb) v(xsw.tgn) v(xswd.tgn) v(xsw.tgp) v(xswd.tgp)
.save v(xsw.s) v(xsw.d1) v(xsw.d2) v(xsw.d3) v(xsw.sd) v(xsw.sdb) v(xsw.bstx) v(xsw.b1) v(xsw.t1) v(xswd.s) v(xswd.d1) v(xswd.d2) v(xswd.d3) v(xswd.sd) v(xswd.sdb) v(xswd.bstx) v(xswd.b1) v(xswd.t1)
.save v(xsw.dp1) v(xsw.dp2) v(xsw.dp3) v(xsw.dp4) v(xsw.dn1) v(xsw.dn2) v(xsw.dn3) v(xsw.dn4) v(xsw.bp) v(xswd.dp1) v(xswd.dp2) v(xswd.dp3) v(xswd.dp4) v(xswd.dn1) v(xswd.dn2) v(xswd.dn3) v(xswd.dn4) v(xswd.bp)

.control
set num_threads=1
tran 0.1n 5u

* GATE OVER THE LOWER OF INPUT AND PLATE
let lowt = (v(in) + v(out) - abs(v(in) - v(out))) / 2
let lowd = (v(ind) + v(outd) - abs(v(ind) - v(outd))) / 2
let overt = vecmax(v(xsw.g) - lowt)
let overd = vecmax(v(xswd.g) - lowd)
echo "gate_over_low_tone_v = $&overt"
echo "gate_over_low_dc_v = $&overd"

* EVERY TERMINAL PAIR OF THE SWITCH BUT THE BULK
let stress = vector(54)
let stress[0] = vecmax(abs(v(out) - v(xsw.tgn)))
let stress[1] = vecmax(abs(v(out) - v(in)))
let stress[2] = vecmax(abs(v(xsw.tgn) - v(in)))
let stress[3] = vecmax(abs(v(out) - v(xsw.tgp)))
let stress[4] = vecmax(abs(v(xsw.tgp) - v(in)))
let stress[5] = vecmax(abs(v(vdda) - v(xsw.g)))
let stress[6] = vecmax(abs(v(vdda) - v(xsw.ct)))
let stress[7] = vecmax(abs(v(xsw.g) - v(xsw.ct)))
let stress[8] = vecmax(abs(v(xsw.g) - v(xsw.x)))
let stress[9] = vecmax(abs(v(xsw.x) - v(xsw.ct)))
let stress[10] = vecmax(abs(v(xsw.x) - v(xsw.bst)))
let stress[11] = vecmax(abs(v(xsw.x) - v(xsw.cb)))
let stress[12] = vecmax(abs(v(xsw.bst) - v(xsw.cb)))
let stress[13] = vecmax(abs(v(xsw.g) - v(xsw.cb)))
let stress[14] = vecmax(abs(v(in) - v(xsw.g)))
let stress[15] = vecmax(abs(v(in) - v(xsw.cb)))
let stress[16] = vecmax(abs(v(xsw.cb) - v(xsw.bstd)))
let stress[17] = vecmax(abs(v(xsw.cb) - 0))
let stress[18] = vecmax(abs(v(xsw.bstb) - 0))
let stress[19] = vecmax(abs(v(xsw.g) - v(xsw.n1)))
let stress[20] = vecmax(abs(v(vdda) - v(xsw.n1)))
let stress[21] = vecmax(abs(v(xsw.n1) - 0))
let stress[22] = vecmax(abs(v(xsw.n1) - v(xsw.sb)))
let stress[23] = vecmax(abs(v(xsw.sb) - 0))
let stress[24] = vecmax(abs(v(xsw.n1) - v(xsw.bstb)))
let stress[25] = vecmax(abs(v(out) - v(xsw.g)))
let stress[26] = vecmax(abs(v(xsw.ct) - v(xsw.cb)))
let stress[27] = vecmax(abs(v(outd) - v(xswd.tgn)))
let stress[28] = vecmax(abs(v(outd) - v(ind)))
let stress[29] = vecmax(abs(v(xswd.tgn) - v(ind)))
let stress[30] = vecmax(abs(v(outd) - v(xswd.tgp)))
let stress[31] = vecmax(abs(v(xswd.tgp) - v(ind)))
let stress[32] = vecmax(abs(v(vdda) - v(xswd.g)))
let stress[33] = vecmax(abs(v(vdda) - v(xswd.ct)))
let stress[34] = vecmax(abs(v(xswd.g) - v(xswd.ct)))
let stress[35] = vecmax(abs(v(xswd.g) - v(xswd.x)))
let stress[36] = vecmax(abs(v(xswd.x) - v(xswd.ct)))
let stress[37] = vecmax(abs(v(xswd.x) - v(xswd.bst)))
let stress[38] = vecmax(abs(v(xswd.x) - v(xswd.cb)))
let stress[39] = vecmax(abs(v(xswd.bst) - v(xswd.cb)))
let stress[40] = vecmax(abs(v(xswd.g) - v(xswd.cb)))
let stress[41] = vecmax(abs(v(ind) - v(xswd.g)))
let stress[42] = vecmax(abs(v(ind) - v(xswd.cb)))
let stress[43] = vecmax(abs(v(xswd.cb) - v(xswd.bstd)))
let stress[44] = vecmax(abs(v(xswd.cb) - 0))
let stress[45] = vecmax(abs(v(xswd.bstb) - 0))
let stress[46] = vecmax(abs(v(xswd.g) - v(xswd.n1)))
let stress[47] = vecmax(abs(v(vdda) - v(xswd.n1)))
let stress[48] = vecmax(abs(v(xswd.n1) - 0))
let stress[49] = vecmax(abs(v(xswd.n1) - v(xswd.sb)))
let stress[50] = vecmax(abs(v(xswd.sb) - 0))
let stress[51] = vecmax(abs(v(xswd.n1) - v(xswd.bstb)))
let stress[52] = vecmax(abs(v(outd) - v(xswd.g)))
let stress[53] = vecmax(abs(v(xswd.ct) - v(xswd.cb)))
let worst = vecmax(stress)
echo "switch_stress_v = $&worst"

* DC SIDE ALONE
let dcside = vecmax(stress[27,53])
let dclevel = mean(v(ind))
echo "switch_stress_dc_v = $&dcside"
echo "dc_input_v = $&dclevel"

* JUNCTIONS
* The switch gate over its bulk and the bootstrap n-well over the substrate, for the record
let gatebulk = vecmax(v(xswd.g))
let well = vecmax(v(xswd.ct))
echo "gate_bulk_v = $&gatebulk"
echo "well_v = $&well"

* JUNCTION FORWARD BIAS
* n+ below VSS, p+ above VDDA, p+ above the ct n-well, and the ct n-well below VSS
let junction = 0
set junction_at = none
foreach node in out ind outd xsw.sb xsw.s xsw.dn1 xsw.dn2 xsw.dn3 xsw.dn4 xsw.d1 xsw.d2 xsw.d3 xsw.sd xsw.sdb xsw.bst xsw.bstb xsw.bstx xsw.bstd xsw.tgn xsw.tgp xsw.cb xsw.x xsw.n1 xsw.g xsw.ct xswd.sb xswd.s xswd.dn1 xswd.dn2 xswd.dn3 xswd.dn4 xswd.d1 xswd.d2 xswd.d3 xswd.sd xswd.sdb xswd.bst xswd.bstb xswd.bstx xswd.bstd xswd.tgn xswd.tgp xswd.cb xswd.x xswd.n1 xswd.g xswd.ct
  let forward = vecmax(0 - v($node))
  if forward > junction
    let junction = forward
    set junction_at = "$node below VSS"
  end
end
foreach node in out ind outd xsw.sb xsw.s xsw.dp1 xsw.dp2 xsw.dp3 xsw.dp4 xsw.bp xsw.d1 xsw.d2 xsw.d3 xsw.sd xsw.sdb xsw.b1 xsw.bst xsw.bstb xsw.bstx xsw.bstd xsw.t1 xsw.tgn xsw.tgp xswd.sb xswd.s xswd.dp1 xswd.dp2 xswd.dp3 xswd.dp4 xswd.bp xswd.d1 xswd.d2 xswd.d3 xswd.sd xswd.sdb xswd.b1 xswd.bst xswd.bstb xswd.bstx xswd.bstd xswd.t1 xswd.tgn xswd.tgp
  let forward = vecmax(v($node) - v(vdda))
  if forward > junction
    let junction = forward
    set junction_at = "$node above VDDA"
  end
end
foreach node vdda xsw.g xsw.x
  let forward = vecmax(v($node) - v(xsw.ct))
  if forward > junction
    let junction = forward
    set junction_at = "$node above the xsw.ct n-well"
  end
end
foreach node vdda xswd.g xswd.x
  let forward = vecmax(v($node) - v(xswd.ct))
  if forward > junction
    let junction = forward
    set junction_at = "$node above the xswd.ct n-well"
  end
end
echo "switch_junction_v = $&junction"
echo "switch junction worst at $junction_at"
.endc
.end
