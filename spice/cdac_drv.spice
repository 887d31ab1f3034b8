* D = 0: bottom plate at VREF; D = 1: at VSS. B4 tracks VIN while sampling (full scale near VREF
* with Cp of about 11 units). BD, the dummy unit, stays at VREF.
.subckt cdac_drv D8 D7 D6 D5 D4 D3 D2 D1 D0 VIN SAMPLE B8 B7 B6 B5 B4 B3 B2 B1 B0 BD VREF VDDA VSS

* GROUP DRIVERS
* A step drags the other groups through the array, and each must be held harder than it is
* dragged. B8 ... B5, whose steps move the top plate most, ramp their output gates through
* res_high_po, so the edges hold over the corners: the NMOS gate rises through rn (57-113 kohm),
* the PMOS gate falls through rp (8-11 kohm). Every driver, once on, holds its plate stiffly: lvt
* PMOS three times the old width, B8's NMOS 24 um against B7's step.
xs8 D8 B8 VREF VDDA VSS cdac_segs pwf=5 pnf=24 nwf=6 nnf=4 bwf=2 rnl=120 rpl=24 cpw=10
xs7 D7 B7 VREF VDDA VSS cdac_segs pwf=5 pnf=12 nwf=2 nnf=4 bwf=1 rnl=240 rpl=16 cpw=20
xs6 D6 B6 VREF VDDA VSS cdac_segs pwf=3 pnf=8 nwf=2 nnf=2 bwf=0.5 rnl=240 rpl=16 cpw=10
xs5 D5 B5 VREF VDDA VSS cdac_segs pwf=3 pnf=4 nwf=1 nnf=2 bwf=0.5 rnl=120 rpl=16 cpw=5
xs4 D4 TRI B4 VREF VDDA VSS cdac_segt pwf=3 pnf=2 nwf=0.5 nnf=2
xs3 D3 B3 VREF VDDA VSS cdac_seg pwf=1.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
xs2 D2 B2 VREF VDDA VSS cdac_seg pwf=1.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
xs1 D1 B1 VREF VDDA VSS cdac_seg pwf=1.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
xs0 D0 B0 VREF VDDA VSS cdac_seg pwf=1.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
* dummy: B0's driver with its input low, so BD carries B0's junctions
xsd VSS BD VREF VDDA VSS cdac_seg pwf=1.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5

* VREF DECOUPLING
* 12 pF a side, 24 pF in all: 50 ohm x 24 pF is a 1.2 ns pole, and the MSB step's 3.6 pC then
* recovers before the second decision (dac_settle). By estimate, sizes from about 130 pF up
* recover too slowly through the 50 ohm source and leave more than 1/8 LSB at the next decision,
* so this must not grow. nfet_01v8 in inversion, 8.3 fF/um2: 16 x 10/9 um; L = 9 um keeps the
* channel's RC near 0.4 ns (estimate).
xdc0 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc3 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc4 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc5 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc6 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc7 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc8 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc9 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc10 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc11 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc12 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc13 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc14 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc15 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=9 ad=2.9 as=2.9 pd=20.58 ps=20.58

* B4 HANDOVER
* Make before break both ways: at track start the input switch closes (TGON on SAMPLE) before
* the driver lets go (TRI on SAMPLE_D); at hold the input switch opens (SAMPLE_D) after the
* top-plate switch, and the driver takes B4 back only after that (SAMPLE_DD). B4 never floats
* while the top plate is connected, and never moves before the top-plate switch is off.
* Delays: short-channel inverters, each node loaded by an NMOS and a PMOS capacitor. Long-channel
* inverters alone let their own gate-drain capacitance kick each node 0.3 V past a rail on
* SAMPLE's edge; 4 um x 1 um capacitors, one inverting at either level, hold that to a few tens of mV.
xd1p sd1 SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n sd1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1n VSS sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1p VDDA sd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2p SAMPLE_D sd1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n SAMPLE_D sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2n VSS SAMPLE_D VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2p VDDA SAMPLE_D VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3p sd3 SAMPLE_D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n sd3 SAMPLE_D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3n VSS sd3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3p VDDA sd3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4p SAMPLE_DD sd3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n SAMPLE_DD sd3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc4n VSS SAMPLE_DD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4p VDDA SAMPLE_DD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TGON = SAMPLE or SAMPLE_D, TGONB its complement
xa1p a1 SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2p TGONB SAMPLE_D a1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1n TGONB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa2n TGONB SAMPLE_D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa3p TGON TGONB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3n TGON TGONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TGONB, TGON and TRI loaded as the delay nodes are, against the edges of SAMPLE
xc5n VSS TGONB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc5p VDDA TGONB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc6n VSS TGON VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc6p VDDA TGON VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TRI = SAMPLE_D or SAMPLE_DD: B4's driver three-stated
xo1p o1 SAMPLE_D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p nrs SAMPLE_DD o1 VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n nrs SAMPLE_D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2n nrs SAMPLE_DD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo3p TRI nrs VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3n TRI nrs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc7n VSS TRI VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc7p VDDA TRI VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* B4 input switch: lvt for conduction over 0-1.2 V at ss; a few hundred ohm on 0.37 pF (estimate). Its
* injected charge lands on a node that the driver then resets, so it does not reach the sample.
xt4n B4 TGON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4p B4 TGONB VIN VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends cdac_drv

* D -> two inverters on VDDA -> g -> VREF/VSS inverter -> B. The driver PMOS bulk is at VREF: a
* plate pushed above VREF forward-biases its drain.
.subckt cdac_seg D B VREF VDDA VSS pwf=1 pnf=2 nwf=0.5 nnf=2 bwf=0.5
* D loaded against the wrong-way kick of the logic's output buffer
xcdn VSS D VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdp VDDA D VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1p d1 D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n d1 D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* d1 loaded as the delay nodes are, against D's edge
xc1n VSS d1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1p VDDA d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2p g d1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W={4*bwf} L=0.15 nf=2 ad={bwf*2*0.29} as={bwf*4*0.29} pd={2*(2*bwf+0.29)} ps={4*(2*bwf+0.29)}
xb2n g d1 VSS VSS sky130_fd_pr__nfet_01v8 W={2*bwf} L=0.15 nf=2 ad={bwf*0.29} as={bwf*2*0.29} pd={2*(bwf+0.29)} ps={4*(bwf+0.29)}
* pfet_01v8_lvt to VREF: a 1.8 V PMOS has 1.2 - 1.07 V of overdrive at -40 C
xdp B g VREF VREF sky130_fd_pr__pfet_01v8_lvt W={pwf*pnf} L=0.35 nf={pnf} ad={pnf/2*pwf*0.29} as={(pnf/2+1)*pwf*0.29} pd={pnf*(pwf+0.29)} ps={(pnf+2)*(pwf+0.29)}
xdn B g VSS VSS sky130_fd_pr__nfet_01v8 W={nwf*nnf} L=0.15 nf={nnf} ad={nnf/2*nwf*0.29} as={(nnf/2+1)*nwf*0.29} pd={nnf*(nwf+0.29)} ps={(nnf+2)*(nwf+0.29)}
.ends cdac_seg

* The same with a three-state input: gp = D or TRI, gn = D and not TRI.
.subckt cdac_segt D TRI B VREF VDDA VSS pwf=1 pnf=2 nwf=0.5 nnf=2
* D loaded against the wrong-way kick of the logic's output buffer
xcdn VSS D VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdp VDDA D VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd1p dn D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1n dn D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dn, n1 and gn loaded as the delay nodes are, against the edges of D and TRI
xcdnn VSS dn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdnp VDDA dn VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2p dd dn VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2n dd dn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gp = not NOR(D, TRI), D taken as dd so that its edge is slow at the series node p1
xp1p p1 dd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2p n1 TRI p1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1n n1 dd VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2n n1 TRI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn1n VSS n1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1p VDDA n1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3p gp n1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3n gp n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gn = NOR(not D, TRI)
xq1p q1 dn VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2p gn TRI q1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1n gn dn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2n gn TRI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcgnn VSS gn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcgnp VDDA gn VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp B gp VREF VREF sky130_fd_pr__pfet_01v8_lvt W={pwf*pnf} L=0.35 nf={pnf} ad={pnf/2*pwf*0.29} as={(pnf/2+1)*pwf*0.29} pd={pnf*(pwf+0.29)} ps={(pnf+2)*(pwf+0.29)}
xdn B gn VSS VSS sky130_fd_pr__nfet_01v8 W={nwf*nnf} L=0.15 nf={nnf} ad={nnf/2*nwf*0.29} as={(nnf/2+1)*nwf*0.29} pd={nnf*(nwf+0.29)} ps={(nnf+2)*(nwf+0.29)}
.ends cdac_segt

* The same with slow output edges: gn rises through rn and falls at once, gp falls through rp and
* rises at once, so the output devices never conduct together and each edge ramps in. The PMOS
* capacitor on gp keeps the gate at VSS while another group's step pulls this plate down through
* the on PMOS (without it gp went 0.13 V below VSS at ff).
.subckt cdac_segs D B VREF VDDA VSS pwf=1 pnf=2 nwf=0.5 nnf=2 bwf=0.5 rnl=120 rpl=24 cpw=10
* D loaded against the wrong-way kick of the logic's output buffer
xcdn VSS D VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdp VDDA D VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1p d1 D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n d1 D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* d1 loaded as the delay nodes are, against D's edge
xc1n VSS d1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1p VDDA d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgnp gnr d1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn gnr gn VSS sky130_fd_pr__res_high_po w=0.69 l={rnl}
xgnn gn d1 VSS VSS sky130_fd_pr__nfet_01v8 W={bwf} L=0.15 ad={bwf*0.29} as={bwf*0.29} pd={2*(bwf+0.29)} ps={2*(bwf+0.29)}
xgpp gp d1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W={4*bwf} L=0.15 nf=2 ad={bwf*2*0.29} as={bwf*4*0.29} pd={2*(2*bwf+0.29)} ps={4*(2*bwf+0.29)}
xgpn gpr d1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp gp gpr VSS sky130_fd_pr__res_high_po w=0.69 l={rpl}
xcg VDDA gp VDDA VDDA sky130_fd_pr__pfet_01v8 W={cpw} L=5 ad={cpw*0.29} as={cpw*0.29} pd={2*(cpw+0.29)} ps={2*(cpw+0.29)}
xdp B gp VREF VREF sky130_fd_pr__pfet_01v8_lvt W={pwf*pnf} L=0.35 nf={pnf} ad={pnf/2*pwf*0.29} as={(pnf/2+1)*pwf*0.29} pd={pnf*(pwf+0.29)} ps={(pnf+2)*(pwf+0.29)}
xdn B gn VSS VSS sky130_fd_pr__nfet_01v8 W={nwf*nnf} L=0.15 nf={nnf} ad={nnf/2*nwf*0.29} as={(nnf/2+1)*nwf*0.29} pd={nnf*(nwf+0.29)} ps={(nnf+2)*(nwf+0.29)}
.ends cdac_segs
