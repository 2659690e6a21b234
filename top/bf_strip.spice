* bf_strip: the drawn slice with its ladder unit, the three leaves abutted (layout/bf_strip.tcl).
* LO and HI chain the ladder (HI is the slice's tap); OUTP/OUTN and the tap meet at the
* leaves' shared edges, so the strip itself has no wire.
.subckt bf_strip LO HI VDD VDDD VSS VIN CLK VBN VBP VBS Q
xtap LO HI VSS bf_tap
xpre VDD VSS VIN HI OUTP OUTN VBN VBP VBS bf_pre
xlat VDD VDDD VSS OUTP OUTN CLK Q bf_latch
.ends bf_strip
