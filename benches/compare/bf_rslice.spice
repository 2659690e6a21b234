* bf_rslice: bf_slice with the reference pair bf_rpair in bf_pre's place
.subckt bf_rslice VDD VDDD VSS VIN TAP CLK VBN VBP VBS Q
xpre VDD VSS VIN TAP OUTP OUTN VBN VBP VBS bf_rpair
xlat VDD VDDD VSS OUTP OUTN CLK Q bf_latch
.ends bf_rslice
