* comparator: preamp + latch, the level above two leaf cells (included by decks, never listed as
* a cell). Estimated wire loads of the schematic: 5 fF on each comparator output, 5 fF on each
* preamp-to-latch net. OUTP high <=> INP > INN, decided while LCLK is high.
.subckt comparator INP INN LCLK PD IBIAS OUTP OUTN VDDA VSS
xpa INP INN pop pon IBIAS PD VDDA VSS preamp
xla pop pon LCLK OUTP OUTN VDDA VSS latch
cwp pop VSS 5f
cwn pon VSS 5f
cop OUTP VSS 5f
con OUTN VSS 5f
.ends comparator
