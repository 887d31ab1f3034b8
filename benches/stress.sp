stress: device voltages and junctions of the converter's analog over whole conversions
* INPUTS
* One side near 0 V and the other near 1.2 V both ways; +0.66 V, where B7 lands the plate near
* VSS with B8 already there, and B8 and B7 return while B6 is held; +10.5 mV, where the MSB lands
* it there with every other group held
.param vd1 = 1.19
.param vd2 = -1.19
.param vd3 = 0.66
.param vd4 = 0.0105
* Integration: gear; chgtol 1e-15 C as in the other converter benches
.option method=gear klu chgtol=1e-15
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* SOURCES
* From the power-down state; each input changes about 100 ns after its hold
vref vref_s 0 1.2
rref vref_s vref 50
vclk clk_s 0 pulse(0 {vddd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 200n 0 201n {vddd})
ren en_s en 50
vip vinp_s 0 pwl(0 {0.6+vd1/2} 882.1n {0.6+vd1/2} 883.1n {0.6+vd2/2} 1882.1n {0.6+vd2/2} 1883.1n
+ {0.6+vd3/2} 2882.1n {0.6+vd3/2} 2883.1n {0.6+vd4/2})
vin vinn_s 0 pwl(0 {0.6-vd1/2} 882.1n {0.6-vd1/2} 883.1n {0.6-vd2/2} 1882.1n {0.6-vd2/2} 1883.1n
+ {0.6-vd3/2} 2882.1n {0.6-vd3/2} 2883.1n {0.6-vd4/2})
rip vinp_s vinp 50
rin vinn_s vinn 50

* CONVERTER
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_adc.spice
xcore vinp vinn vref en sample lclk eqr pd dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4
+ dn3 dn2 dn1 dn0 cmpp vdda 0 sar_core

* CONTROL LOGIC AS RTL
* As in dc8 and wake (benches/ctrl_rtl.spice); the 0.3 ns output delay is an estimate
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"] delay=0.3n
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.2n t_fall=0.2n
.include $ROOT/benches/ctrl_rtl.spice
xlog clk en cmpp sample lclk eqr pd dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2
+ dn1 dn0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy vddd 0 ctrl_rtl

.save v(clk) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* Every terminal of the checked devices (benches/stress.py --save-lines on the listing)
.save v(cmpp) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dp0) v(dp1) v(dp2)
+ v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(eqr) v(lclk) v(pd) v(sample) v(vdda) v(vinn) v(vinp)
+ v(vref) v(xcore.bn0) v(xcore.bn1) v(xcore.bn2) v(xcore.bn3) v(xcore.bn4) v(xcore.bn5)
+ v(xcore.bn6) v(xcore.bn7) v(xcore.bn8) v(xcore.bnd) v(xcore.bp0) v(xcore.bp1) v(xcore.bp2)
+ v(xcore.bp3) v(xcore.bp4) v(xcore.bp5) v(xcore.bp6) v(xcore.bp7) v(xcore.bp8) v(xcore.bpd)
+ v(xcore.cmpn) v(xcore.eq) v(xcore.ibias) v(xcore.topn) v(xcore.topp) v(xcore.xcmp.pon)
+ v(xcore.xcmp.pop) v(xcore.xcmp.xla.a1) v(xcore.xcmp.xla.a2) v(xcore.xcmp.xla.lclkb)
+ v(xcore.xcmp.xla.ns) v(xcore.xcmp.xla.o1) v(xcore.xcmp.xla.o2) v(xcore.xcmp.xla.q)
+ v(xcore.xcmp.xla.qb) v(xcore.xcmp.xla.qbm) v(xcore.xcmp.xla.qm) v(xcore.xcmp.xla.x1)
+ v(xcore.xcmp.xla.x1b) v(xcore.xcmp.xla.x2) v(xcore.xcmp.xla.x2b) v(xcore.xcmp.xpa.bleed)
+ v(xcore.xcmp.xpa.pdb) v(xcore.xcmp.xpa.tail) v(xcore.xdrn.a1) v(xcore.xdrn.nrs) v(xcore.xdrn.o1)
+ v(xcore.xdrn.sample_d) v(xcore.xdrn.sample_dd) v(xcore.xdrn.sd1) v(xcore.xdrn.sd3)
+ v(xcore.xdrn.tgon) v(xcore.xdrn.tgonb) v(xcore.xdrn.tri) v(xcore.xdrn.xs0.d1)
+ v(xcore.xdrn.xs0.g) v(xcore.xdrn.xs1.d1) v(xcore.xdrn.xs1.g) v(xcore.xdrn.xs2.d1)
+ v(xcore.xdrn.xs2.g) v(xcore.xdrn.xs3.d1) v(xcore.xdrn.xs3.g) v(xcore.xdrn.xs4.dd) v(xcore.xdrn.xs4.dn)
+ v(xcore.xdrn.xs4.gn) v(xcore.xdrn.xs4.gp) v(xcore.xdrn.xs4.n1) v(xcore.xdrn.xs4.p1)
+ v(xcore.xdrn.xs4.q1) v(xcore.xdrn.xs5.d1) v(xcore.xdrn.xs5.gn) v(xcore.xdrn.xs5.gnr)
+ v(xcore.xdrn.xs5.gp) v(xcore.xdrn.xs5.gpr) v(xcore.xdrn.xs6.d1) v(xcore.xdrn.xs6.gn)
+ v(xcore.xdrn.xs6.gnr) v(xcore.xdrn.xs6.gp) v(xcore.xdrn.xs6.gpr) v(xcore.xdrn.xs7.d1)
+ v(xcore.xdrn.xs7.gn) v(xcore.xdrn.xs7.gnr) v(xcore.xdrn.xs7.gp) v(xcore.xdrn.xs7.gpr)
+ v(xcore.xdrn.xs8.d1) v(xcore.xdrn.xs8.gn) v(xcore.xdrn.xs8.gnr) v(xcore.xdrn.xs8.gp)
+ v(xcore.xdrn.xs8.gpr) v(xcore.xdrn.xsd.d1) v(xcore.xdrn.xsd.g) v(xcore.xdrp.a1)
+ v(xcore.xdrp.nrs) v(xcore.xdrp.o1) v(xcore.xdrp.sample_d) v(xcore.xdrp.sample_dd)
+ v(xcore.xdrp.sd1) v(xcore.xdrp.sd3) v(xcore.xdrp.tgon) v(xcore.xdrp.tgonb) v(xcore.xdrp.tri)
+ v(xcore.xdrp.xs0.d1) v(xcore.xdrp.xs0.g) v(xcore.xdrp.xs1.d1) v(xcore.xdrp.xs1.g)
+ v(xcore.xdrp.xs2.d1) v(xcore.xdrp.xs2.g) v(xcore.xdrp.xs3.d1) v(xcore.xdrp.xs3.g)
+ v(xcore.xdrp.xs4.dd) v(xcore.xdrp.xs4.dn) v(xcore.xdrp.xs4.gn) v(xcore.xdrp.xs4.gp) v(xcore.xdrp.xs4.n1)
+ v(xcore.xdrp.xs4.p1) v(xcore.xdrp.xs4.q1) v(xcore.xdrp.xs5.d1) v(xcore.xdrp.xs5.gn)
+ v(xcore.xdrp.xs5.gnr) v(xcore.xdrp.xs5.gp) v(xcore.xdrp.xs5.gpr) v(xcore.xdrp.xs6.d1)
+ v(xcore.xdrp.xs6.gn) v(xcore.xdrp.xs6.gnr) v(xcore.xdrp.xs6.gp) v(xcore.xdrp.xs6.gpr)
+ v(xcore.xdrp.xs7.d1) v(xcore.xdrp.xs7.gn) v(xcore.xdrp.xs7.gnr) v(xcore.xdrp.xs7.gp)
+ v(xcore.xdrp.xs7.gpr) v(xcore.xdrp.xs8.d1) v(xcore.xdrp.xs8.gn) v(xcore.xdrp.xs8.gnr)
+ v(xcore.xdrp.xs8.gp) v(xcore.xdrp.xs8.gpr) v(xcore.xdrp.xsd.d1) v(xcore.xdrp.xsd.g)
+ v(xcore.xeqg.delay) v(xcore.xeqg.dly) v(xcore.xeqg.dlyb) v(xcore.xeqg.eqb) v(xcore.xeqg.eqrb)
+ v(xcore.xeqg.eqrd) v(xcore.xeqg.mid) v(xcore.xeqg.open) v(xcore.xswn.b1) v(xcore.xswn.bst)
+ v(xcore.xswn.bstb) v(xcore.xswn.bstd) v(xcore.xswn.bstx) v(xcore.xswn.cb) v(xcore.xswn.ct)
+ v(xcore.xswn.d1) v(xcore.xswn.d2) v(xcore.xswn.d3) v(xcore.xswn.g) v(xcore.xswn.n1)
+ v(xcore.xswn.s) v(xcore.xswn.sb) v(xcore.xswn.sd) v(xcore.xswn.sdb) v(xcore.xswn.t1)
+ v(xcore.xswn.tgn) v(xcore.xswn.tgp) v(xcore.xswn.x) v(xcore.xswp.b1) v(xcore.xswp.bst)
+ v(xcore.xswp.bstb) v(xcore.xswp.bstd) v(xcore.xswp.bstx) v(xcore.xswp.cb) v(xcore.xswp.ct)
+ v(xcore.xswp.d1) v(xcore.xswp.d2) v(xcore.xswp.d3) v(xcore.xswp.g) v(xcore.xswp.n1)
+ v(xcore.xswp.s) v(xcore.xswp.sb) v(xcore.xswp.sd) v(xcore.xswp.sdb) v(xcore.xswp.t1)
+ v(xcore.xswp.tgn) v(xcore.xswp.tgp) v(xcore.xswp.x)
+ v(xcore.xswn.bp) v(xcore.xswn.dn1) v(xcore.xswn.dn2) v(xcore.xswn.dn3) v(xcore.xswn.dn4)
+ v(xcore.xswn.dp1) v(xcore.xswn.dp2) v(xcore.xswn.dp3) v(xcore.xswn.dp4) v(xcore.xswp.bp)
+ v(xcore.xswp.dn1) v(xcore.xswp.dn2) v(xcore.xswp.dn3) v(xcore.xswp.dn4) v(xcore.xswp.dp1)
+ v(xcore.xswp.dp2) v(xcore.xswp.dp3) v(xcore.xswp.dp4)
.control
set num_threads=1
tran 1n 4.5u
listing e > stress_listing.txt
set filetype=binary
write stress_waves.raw

* CODES
let vh = vecmax(v(clk)) / 2
foreach k 1 2 3 4
  meas tran td when v(drdy)=$&vh rise=$k
  let tr = td + 20n
  let code = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    meas tran vb find v(d$b) at=$&tr
    if vb > $&vh
      let code = code + 2^$b
    end
  end
  echo "code_$k = $&code"
end

* TOP PLATES
let low = vecmin(v(xcore.topp))
let high = vecmax(v(xcore.topp))
echo "topp_min_v = $&low"
echo "topp_max_v = $&high"
let low = vecmin(v(xcore.topn))
let high = vecmax(v(xcore.topn))
echo "topn_min_v = $&low"
echo "topn_max_v = $&high"

.endc
.end
