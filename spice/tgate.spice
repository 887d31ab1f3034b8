* tgate: top-plate sampling switch, one side. Conducts IN<->OUT while SAMPLE is high.
* nfet_01v8_lvt and pfet_01v8_lvt in parallel: the 1.8 V devices are both off near 0.9 V at ss,
* -40 C, 1.7 V (plan's review, R1); the lvt pair keeps one device on over 0-1.2 V.
* Ron spread over 0-1.2 V, times Cs (12.3 pF), is budgeted at 0.4 ns at ss (33 ohm); this
* plain gate reaches 0.29 ns at tt and 0.99 ns at ss (tgate_ron). Own gate inverters on VDDA.
* Junction areas: ad/as = fingers sharing a diffusion x W/nf x 0.29 um; pd/ps likewise.
.subckt tgate IN OUT SAMPLE VDDA VSS
* gate drivers: SAMPLE -> sb (PMOS gate) -> s (NMOS gate); each switch gate is about
* 0.08 pF (NMOS 32 x 0.25 um) / 0.8 pF (PMOS 240 x 0.35 um): drivers sized by estimate for
* edges of about 1 ns (not simulated on their own)
xi1p sb SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xi1n sb SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2p s sb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xi2n s sb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the switch. NMOS L = 0.25 um, not the least 0.15 um: at ff, 105 C the 0.15 um lvt device,
* gate at VSS, leaks 18 nA from a 1.2 V input into a top plate near 0 V, past the 5 nA that
* 1/8 LSB of droop in 700 ns allows; 0.25 um leaks 1.9 nA (tgate_leak, ff). PMOS L = 0.35 um,
* the kit's least for pfet_01v8_lvt. 8 and 40 fingers; the drain (fewer stripes) on OUT, the
* top plate, for the least junction there. PMOS about 7x the NMOS width: the NMOS loses its
* overdrive to body effect above mid-range, so the PMOS carries the upper half.
xsn OUT s IN VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xsp OUT sb IN VDDA sky130_fd_pr__pfet_01v8_lvt W=240 L=0.35 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2
.ends tgate
