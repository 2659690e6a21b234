* The cells of bench compare_kick
* bf_pre, extracted by the project
* bf_pre
.subckt bf_pre VDD VSS INP INN OUTP OUTN VBN VBP VBS
.ends bf_pre
* bf_latch, extracted by the project
* bf_latch
.subckt bf_latch VDD VDDD VSS INP INN CLK Q
.ends bf_latch
* bf_tap, extracted by the project
* bf_tap
.subckt bf_tap LO HI VSS
.ends bf_tap
* bf_bias
.subckt bf_bias VDD VSS VBN VBP VBS PD_BIAS
.ends bf_bias
