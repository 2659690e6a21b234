* bf_slice: one comparator slice of binflash.
* xpre: folded FRC preamplifier (bf_pre), INP = VIN, INN = the slice's ladder tap.
* xlat: StrongARM + SR latch (bf_latch). bf_pre's OUTP - OUTN follows INP - INN, so
*       OUTP drives the latch's INP and Q = 1 when VIN > TAP.
* Cw_*: estimated wire load (the preamp-to-latch pair is short and drawn
*       symmetric; VIN and CLK are the slice's stubs of the input and clock buses).
.subckt bf_slice VDD VDDD VSS VIN TAP CLK VBN VBP VBS Q
xpre VDD VSS VIN TAP OUTP OUTN VBN VBP VBS bf_pre
xlat VDD VDDD VSS OUTP OUTN CLK Q bf_latch
* estimated wire load
Cw_outp OUTP VSS 2f
* estimated wire load
Cw_outn OUTN VSS 2f
* estimated wire load
Cw_vin VIN VSS 3f
* estimated wire load
Cw_clk CLK VSS 3f
.ends bf_slice
