* bf_rpair: resistor-loaded reference preamplifier, a comparison circuit kept with the benches
* Ports as bf_pre, so that it takes bf_pre's place in a copy of the slice. VBP and VBS are
* left open inside.
.subckt bf_rpair VDD VSS INP INN OUTP OUTN VBN VBP VBS

* tail: bf_pre's M7 on VBN, the same tail current
XM7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1.9 W=27.36 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* input pair: bf_pre's M3/M4, drains straight on the outputs
XM3 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XM4 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* loads: a resistor to VDD and one to VSS a side, 30 k || 82 k = 22 k from 1.32 V, for an
* output common mode of 0.91 V at tt with 18.5 uA a side, as bf_pre gives the latch. R_L is
* the 22 k first set to give the lowest gain over the corners equal to bf_pre's (3.5, at
* ff_hot, where ro3 at Vds = 0.24 V is 15 k, with the 31 uA tail of the first cut).
* One resistor to VDD alone needs 57 k for 0.9 V at 15.5 uA: gain 8, pole 80 MHz.
* W = 0.69: the loads' mismatch, sigma about 0.5 mV at the input (kit coefficients, by hand).
XRU1 VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 L=62
XRD1 OUTN VSS VSS sky130_fd_pr__res_high_po_0p69 L=169
XRU2 VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 L=62
XRD2 OUTP VSS VSS sky130_fd_pr__res_high_po_0p69 L=169

* estimated wire loads: the drawn bf_pre's on the same nets
CWIO INP INN 2.7f
CWIP INP VSS 3.5f
CWIN INN VSS 1.7f
CWOO OUTP OUTN 0.4f
CWOP OUTP VSS 3.4f
CWON OUTN VSS 3.5f
.ends bf_rpair
