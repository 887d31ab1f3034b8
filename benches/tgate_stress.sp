tgate_stress: bootstrapped switch, largest voltage across device terminals on a 490 kHz tone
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
cpre out 0 0.2p

* DC SIDE at 1.2 V
vdc dc_src 0 1.2
rdc dc_src ind 50
xswd ind outd sample vdda 0 tgate
xdacd 0 0 0 0 0 0 0 0 0 ind sample c8 c7 c6 c5 c4 c3 c2 c1 c0 cd vref vdda 0 cdac_drv
xarrd outd c8 c7 c6 c5 c4 c3 c2 c1 c0 cd cdac_array
cwired outd 0 60f
cpred outd 0 0.2p

.include $ROOT/benches/sample_buffer.spice

.save v(in) v(out) v(ind) v(outd) v(vdda) v(xsw.g) v(xswd.g) v(xsw.ct) v(xswd.ct) v(xsw.cb) v(xswd.cb) v(xsw.x) v(xswd.x) v(xsw.n1) v(xswd.n1) v(xsw.bst) v(xswd.bst) v(xsw.bstb) v(xswd.bstb) v(xsw.bstd) v(xswd.bstd) v(xsw.sb) v(xswd.sb) v(xsw.tgn) v(xswd.tgn) v(xsw.tgp) v(xswd.tgp)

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

* JUNCTIONS
* The switch gate over its bulk and the bootstrap n-well over the substrate, for the record
let gatebulk = vecmax(v(xswd.g))
let well = vecmax(v(xswd.ct))
echo "gate_bulk_v = $&gatebulk"
echo "well_v = $&well"
.endc
.end
