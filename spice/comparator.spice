.subckt comparator INP INN LCLK EQ PD IBIAS OUTP OUTN VDDA VSS
xpa INP INN pop pon IBIAS PD EQ VDDA VSS preamp
xla pop pon LCLK OUTP OUTN VDDA VSS latch

* WIRE LOADS
* Estimates for the wires between the drawn cells and out to the logic; the cells' own wiring
* comes with their extraction
cwp pop VSS 5f
cwn pon VSS 5f
cop OUTP VSS 5f
con OUTN VSS 5f
.ends comparator
