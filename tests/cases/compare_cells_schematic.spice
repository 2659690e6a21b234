* The cells of bench compare_kick
* bf_bias
.subckt bf_bias VDD VSS VBN VBP VBS PD_BIAS
.ends bf_bias
* bf_pre
.subckt bf_pre VDD VSS INP INN OUTP OUTN VBN VBP VBS
.ends bf_pre
* bf_latch
.subckt bf_latch VDD VDDD VSS INP INN CLK Q
.ends bf_latch
* bf_tap
.subckt bf_tap LO HI VSS
.ends bf_tap
