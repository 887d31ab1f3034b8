.subckt tgate IN OUT SAMPLE VDDA VSS

* SAMPLE buffer
* sb also drives the gate discharge, so the hold edge is one inverter from SAMPLE. xi1p is narrow
* so that sb rises over about 0.6 ns at tt. Passed on at the logic's 70 ps, the edge kicked small
* nodes of the switch up to 0.1 V beyond the rails.
xi1p sb SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1n sb SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p s sb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n s sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BOOST DELAY
* Four current-starved inverters, each loaded by a MIM capacitor, hold the boost back while the
* plain gate pulls the plate to the new input (16 ns at ff, 25 ns at tt, 44 ns at ss). Only short
* devices switch, because a long channel cut off by a fast edge dumps its charge into its drain:
* long inverters driven by s kicked d1 0.59 V below VSS at every hold.
xd1s dp1 VSS VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p d1 s dp1 VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n d1 s dn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1t dn1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The first stage alone sees a fast input. Its starved nodes hold a MIM each, since the channel
* charge of xd1p and xd1n, cut off by s, lifted dp1 0.1 V above VDDA and dn1 below VSS.
xcp1 dp1 VDDA sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcn1 dn1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xcd1 d1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xd2s dp2 VSS VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p d2 d1 dp2 VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n d2 d1 dn2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2t dn2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd2 d2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xd3s dp3 VSS VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p d3 d2 dp3 VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n d3 d2 dn3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3t dn3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd3 d3 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xd4s dp4 VSS VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p sd d3 dp4 VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4n sd d3 dn4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4t dn4 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd4 sd VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xsdp sdb sd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdn sdb sd VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sdb held low against xb2p's channel, which pulls it below VSS when bst falls at the hold edge
xcsdb sdb VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* boost enable: bst = SAMPLE and sd
xb1p b1 sb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p bst sdb b1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n bst sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2n bst sdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3p bstb bst VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n bstb bst VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bstd releases cb about 1 ns (ff) after the kick, once g is up and xmib holds cb at IN. Released
* sooner, cb follows ct down while g takes its charge, to -0.45 V, and bst sits 2.35 V above it.
* The starved PMOS delays only that edge; cb is tied down again at once after the hold edge.
xb4s bp VSS VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4p bstx bstb bp VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bp is coupled to bstx, not to a rail: bstx falling at the hold edge takes back xb4p's channel
* charge, and no stored charge speeds up the delayed edge. A MIM to VDDA released cb early at ff.
xcbp bp bstx sky130_fd_pr__cap_mim_m3_1 W=2 L=2
xc4 VSS bstx VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n bstx bstb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb5p bstd bstx VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5n bstd bstx VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plain gate enable: tgn = SAMPLE and not sd
* sd is on the supply side. With sb there, t1 floated at VDDA from the hold edge until sd fell,
* kicked above VDDA by sb's edge, and the sd device stood 2.05 V across drain and source.
xt2p t1 sd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1p tgn sb t1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n tgn sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2n tgn sd VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* xt3p is 1 um: the channel charge of 2 um lifted tgp 0.05 V over VDDA at ff as tgn rose
xt3p tgp tgn VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n tgp tgn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PLAIN GATE
* On only from SAMPLE rising until the boost, so the top plate is near the input before the
* boosted gate rises, and off again before the hold edge (its injection goes to the source).
xpn OUT tgn IN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpp OUT tgp IN VDDA sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* BOOTSTRAP
* Capacitor top ct and bottom cb. In hold ct is charged to VDDA and cb sits at VSS; in track cb
* follows IN and ct drives the switch gate g. The PMOS devices on ct share one n-well tied to ct.
* ct sits one boost above cb, so it is below VDDA by the boost's loss whenever the input is near
* 0 V, and xmc's VDDA diffusion in the ct n-well is then forward-biased. 0.9 pF left it 0.28 V
* forward at ff at the hold edge.
xcap ct cb sky130_fd_pr__cap_mim_m3_1 W=25 L=25                  ; 1.25 pF, boost 0.92-0.95 of VDDA
xwell VSS ct sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=32   ; ct n-well
xmc VDDA g ct ct sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg g x ct ct sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The x pull-up must turn xmg off within the hold edge, and is hvt because an lvt one leaked
* 0.5 uA from ct at ff, which took 0.25 V off the boost over a track
xmxp x g ct ct sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxs x bst cb VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxg x g cb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib IN g cb VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cb held while g takes its charge from ct at the kick. 6 um as two devices: one nfet_01v8 of
* W = 6 um, nf = 3 at L = 0.15 um stops ngspice (u0 not positive).
xmb0 cb bstd VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmb2 cb bstd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cb is tied down from the hold edge on, so that the charge g draws from ct through xmg while
* it falls cannot pull cb below VSS and the ct n-well below VDDA when the input is near 0 V
xmb1 cb sb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* gate discharge
* The cascode keeps the pull-down's drain below VDDA while g sits at IN plus the boost. It is
* 16 um so that n1 stays up while g, tied to ct through xmg until x rises, waits for cb to fall:
* at 8 um g stood 1.95 V above n1 at ss.
xmgc g VDDA n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmgc2 g VDDA n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmgc3 g VDDA n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmgc4 g VDDA n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmgd n1 sb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* g held at VSS until the boost, since the plate's swing would couple it up
xmgh n1 bstb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH
* Bulk at VSS. L = 0.25 um for leakage at ff, 105 C (design notes, sampling switch); drain on OUT.
xms OUT g IN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends tgate
