* cdac_drv: one side's bottom-plate drivers.
*   D=0: bottom plate at VREF; D=1: bottom plate at VSS (monotonic switching moves a group
*   from VREF to VSS once). BD, the dummy unit, sits at VREF always.
*   Group B4 (16 units, 0.37 pF, a little above the top plate's parasitic Cp: 11 units,
*   0.25 pF, read from the MSB step of a development run of the converter at tt) tracks VIN while sampling and goes
*   to VREF after hold: the sampled charge is then taken on Cs - 16 Cu + Cp, so full scale is
*   VREF * Cs / (Cs + Cp - 16 Cu), about 1.21 V, not VREF * Cs / (Cs + Cp), 1.17 V, which
*   clips inside +-1.2 V (second review of the plan, case 2). Chosen above Cp, so that a larger
*   Cp at another corner still leaves full scale near VREF (B4 + B3, 24 units, would give 1.23 V).
*   Order, from SAMPLE and SAMPLE_D (SAMPLE through a local delay,
*   estimated at 1-2 ns; not simulated on its own):
*   SAMPLE falls -> top-plate switch opens (tgate) -> B4's input switch opens -> its driver
*   takes over; SAMPLE rises -> B4's driver three-states -> its input switch closes.
* Every driver: pfet_01v8_lvt to VREF (a 1.8 V PMOS would have 1.2 - 1.07 V of overdrive at
* -40 C), nfet_01v8 to VSS, gates from a two-inverter buffer on VDDA.
* Sizing: tau of group k = (R_drv + 50 ohm VREF) x Ck (Cs - Ck + Cp) / (Cs + Cp) <= 1.5 ns at ss.
* B8 sees about 3 pF. Conversion moves groups VREF -> VSS only, so the NMOS sets the speed:
* B8 NMOS 16/0.15 (about 40 ohm at -40 C, by hand estimate); PMOS 40/0.35 restores VREF while tracking. Widths halve
* with each lower group down to the least useful device.
* Junction areas for nf fingers of width wf (nf even): ad = nf/2 wf 0.29, as = (nf/2+1) wf 0.29,
* pd = nf (wf + 0.29), ps = (nf + 2)(wf + 0.29).
.subckt cdac_drv D8 D7 D6 D5 D4 D3 D2 D1 D0 VIN SAMPLE B8 B7 B6 B5 B4 B3 B2 B1 B0 BD VREF VDDA VSS
xs8 D8 B8 VREF VDDA VSS cdac_seg pwf=5 pnf=8 nwf=4 nnf=4 bwf=2
xs7 D7 B7 VREF VDDA VSS cdac_seg pwf=2.5 pnf=8 nwf=2 nnf=4 bwf=1
xs6 D6 B6 VREF VDDA VSS cdac_seg pwf=2 pnf=4 nwf=2 nnf=2 bwf=0.5
xs5 D5 B5 VREF VDDA VSS cdac_seg pwf=1 pnf=4 nwf=1 nnf=2 bwf=0.5
xs4 D4 TRK B4 VREF VDDA VSS cdac_segt pwf=1 pnf=2 nwf=0.5 nnf=2
xs3 D3 B3 VREF VDDA VSS cdac_seg pwf=0.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
xs2 D2 B2 VREF VDDA VSS cdac_seg pwf=0.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
xs1 D1 B1 VREF VDDA VSS cdac_seg pwf=0.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
xs0 D0 B0 VREF VDDA VSS cdac_seg pwf=0.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
* dummy unit: a B0 driver with its input tied low, so BD has B0's junctions and sits at VREF
xsd VSS BD VREF VDDA VSS cdac_seg pwf=0.5 pnf=2 nwf=0.5 nnf=2 bwf=0.5
* SAMPLE_D: four inverters of long channel (L = 1 um), each loaded by the next,
* estimated at a few hundred ps a stage (not simulated on its own): meant to be enough for the top-plate switch gates to turn off first
xd1p sd1 SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n sd1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p sd2 sd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n sd2 sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3p sd3 sd2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n sd3 sd2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4p SAMPLE_D sd3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n SAMPLE_D sd3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* TRK = SAMPLE or SAMPLE_D (B4's driver three-stated): NOR then inverter
xo1p o1 SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p nrs SAMPLE_D o1 VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n nrs SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2n nrs SAMPLE_D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo3p TRK nrs VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3n TRK nrs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TGON = SAMPLE and SAMPLE_D (B4's input switch on), TGONB its complement: NAND then inverter
xa1p TGONB SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p TGONB SAMPLE_D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n TGONB SAMPLE a1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n a1 SAMPLE_D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3p TGON TGONB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3n TGON TGONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input switch for B4 (16 Cu, 0.37 pF): lvt, as the top-plate switch, for conduction over
* 0-1.2 V at ss; Ron of a few hundred ohm gives tau well under 1 ns, and its charge injection
* lands on a node that its driver then holds
xt4n B4 TGON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4p B4 TGONB VIN VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends cdac_drv

* One group's driver: D -> two inverters on VDDA -> g -> inverter VREF/VSS -> B (B = VREF when D = 0).
* Driver PMOS bulk at VREF: B never rises above VREF.
.subckt cdac_seg D B VREF VDDA VSS pwf=1 pnf=2 nwf=0.5 nnf=2 bwf=0.5
xb1p d1 D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n d1 D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p g d1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W={4*bwf} L=0.15 nf=2 ad={bwf*2*0.29} as={bwf*4*0.29} pd={2*(2*bwf+0.29)} ps={4*(2*bwf+0.29)}
xb2n g d1 VSS VSS sky130_fd_pr__nfet_01v8 W={2*bwf} L=0.15 nf=2 ad={bwf*0.29} as={bwf*2*0.29} pd={2*(bwf+0.29)} ps={4*(bwf+0.29)}
xdp B g VREF VREF sky130_fd_pr__pfet_01v8_lvt W={pwf*pnf} L=0.35 nf={pnf} ad={pnf/2*pwf*0.29} as={(pnf/2+1)*pwf*0.29} pd={pnf*(pwf+0.29)} ps={(pnf+2)*(pwf+0.29)}
xdn B g VSS VSS sky130_fd_pr__nfet_01v8 W={nwf*nnf} L=0.15 nf={nnf} ad={nnf/2*nwf*0.29} as={(nnf/2+1)*nwf*0.29} pd={nnf*(nwf+0.29)} ps={(nnf+2)*(nwf+0.29)}
.ends cdac_seg

* A group's driver that three-states while TRK is high (B4):
*   gp = D or TRK (PMOS off while tracking), gn = D and not TRK (NMOS off while tracking).
.subckt cdac_segt D TRK B VREF VDDA VSS pwf=1 pnf=2 nwf=0.5 nnf=2
xnd1p dn D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1n dn D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* n1 = NOR(D, TRK); gp = not n1
xp1p p1 D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2p n1 TRK p1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1n n1 D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2n n1 TRK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3p gp n1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3n gp n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gn = NOR(not D, TRK)
xq1p q1 dn VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2p gn TRK q1 VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1n gn dn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2n gn TRK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp B gp VREF VREF sky130_fd_pr__pfet_01v8_lvt W={pwf*pnf} L=0.35 nf={pnf} ad={pnf/2*pwf*0.29} as={(pnf/2+1)*pwf*0.29} pd={pnf*(pwf+0.29)} ps={(pnf+2)*(pwf+0.29)}
xdn B gn VSS VSS sky130_fd_pr__nfet_01v8 W={nwf*nnf} L=0.15 nf={nnf} ad={nnf/2*nwf*0.29} as={(nnf/2+1)*nwf*0.29} pd={nnf*(nwf+0.29)} ps={(nnf+2)*(nwf+0.29)}
.ends cdac_segt
