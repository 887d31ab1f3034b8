.subckt tgate IN OUT SAMPLE VDDA VSS

* SAMPLE buffer
* sb also drives the gate discharge, so the hold edge is one inverter from SAMPLE
xi1p sb SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xi1n sb SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi2p s sb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n s sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BOOST DELAY
* Four long-channel inverters, each loaded by a MOS capacitor, hold the boost back while the
* plain gate pulls the plate to the new input (about 10 ns at ff, more at ss)
xd1p d1 s VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n d1 s VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1 VSS d1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p d2 d1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2 VSS d2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p d3 d2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3 VSS d3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4p sd d3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4n sd d3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdp sdb sd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdn sdb sd VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boost enable: bst = SAMPLE and sd
xb1p b1 sb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p bst sdb b1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n bst sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2n bst sdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3p bstb bst VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n bstb bst VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bstd releases cb about 1 ns (ff) after the kick, once g is up and xmib holds cb at IN. Released
* sooner, cb follows ct down while g takes its charge, to -0.45 V, and bst sits 2.35 V above it.
* The slow PMOS delays only that edge; cb is tied down again at once after the hold edge.
xb4p bstx bstb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc4 VSS bstx VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n bstx bstb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb5p bstd bstx VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5n bstd bstx VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* plain gate enable: tgn = SAMPLE and not sd
xt1p t1 sb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2p tgn sd t1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n tgn sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2n tgn sd VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3p tgp tgn VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3n tgp tgn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PLAIN GATE
* On only from SAMPLE rising until the boost, so the top plate is near the input before the
* boosted gate rises, and off again before the hold edge (its injection goes to the source).
xpn OUT tgn IN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpp OUT tgp IN VDDA sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* BOOTSTRAP
* Capacitor top ct and bottom cb. In hold ct is charged to VDDA and cb sits at VSS; in track cb
* follows IN and ct drives the switch gate g. The PMOS devices on ct share one n-well tied to ct.
xcap ct cb sky130_fd_pr__cap_mim_m3_1 W=17 L=17                  ; 0.6 pF, boost 0.9 of VDDA
xwell VSS ct sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=32   ; ct n-well
xmc VDDA g ct ct sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg g x ct ct sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The x pull-up must turn xmg off within the hold edge; the kick outweighs it about 5 to 1
xmxp x g ct ct sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxs x bst cb VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxg x g cb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib IN g cb VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb0 cb bstd VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16     ; holds cb while g takes its charge from ct

* gate discharge
* The cascode keeps the pull-down's drain below VDDA while g sits at IN plus the boost
xmgc g VDDA n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmgd n1 sb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* g held at VSS until the boost, since the plate's swing would couple it up
xmgh n1 bstb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH
* Bulk at VSS. L = 0.25 um for leakage at ff, 105 C (design notes, sampling switch); drain on OUT.
xms OUT g IN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends tgate
