* bf_slice: one comparator slice of binflash.
* xpre: folded FRC preamplifier (bf_pre), INP = VIN, INN = the slice's ladder tap.
* xlat: StrongARM + SR latch (bf_latch). bf_pre's OUTP - OUTN follows INP - INN, so
*       OUTP drives the latch's INP and Q = 1 when VIN > TAP.
* The leaves are drawn to abut (bf_strip): OUTP/OUTN meet at their shared edge and the
* VIN and CLK buses run inside them, so this level carries no wire of its own.
.subckt bf_slice VDD VDDD VSS VIN TAP CLK VBN VBP VBS Q
xpre VDD VSS VIN TAP OUTP OUTN VBN VBP VBS bf_pre
xlat VDD VDDD VSS OUTP OUTN CLK Q bf_latch
.ends bf_slice
