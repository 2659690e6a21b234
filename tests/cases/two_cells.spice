* two cells, one drawn (extracted names, pieces, a shorted dummy), one schematic
.subckt bf_pre VDD VSS INP INN OUTP OUTN VBN VBP VBS
X0 A INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.8
+ ps=5.29 w=5 l=0.15
X1 TAIL INP A VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=4
C0 A VSS 46.9f
.ends
.subckt bf_latch VDD VDDD VSS INP INN CLK Q
XM1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.2 W=24 nf=4
.ends
