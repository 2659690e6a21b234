* bf_rpair: resistor-loaded reference preamplifier, a comparison circuit kept with the benches
* Ports as bf_pre, so that it takes bf_pre's place in a copy of the slice. VBP and VBS are
* left open inside.
.subckt bf_rpair VDD VSS INP INN OUTP OUTN VBN VBP VBS

* tail: bf_pre's M7 on VBN, the same tail current
XM7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* input pair: bf_pre's M3/M4, drains straight on the outputs
XM3 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XM4 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* loads: a resistor to VDD and one to VSS a side, 32 k || 71 k = 22 k from 1.24 V, for an
* output common mode of 0.91 V at tt, as bf_pre gives the latch. R_L sets the lowest gain
* over the corners equal to bf_pre's (3.5, at ff_hot, where ro3 at Vds = 0.24 V is 15 k).
* One resistor to VDD alone needs 57 k for 0.9 V at this current: gain 8, pole 80 MHz.
* W = 0.69: the loads' mismatch, sigma about 0.5 mV at the input (kit coefficients, by hand).
XRU1 VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 L=66
XRD1 OUTN VSS VSS sky130_fd_pr__res_high_po_0p69 L=150
XRU2 VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 L=66
XRD2 OUTP VSS VSS sky130_fd_pr__res_high_po_0p69 L=150

* estimated wire loads: the drawn bf_pre's on the same nets
CWIO INP INN 3.5f
CWIP INP VSS 4.3f
CWIN INN VSS 2.5f
CWOO OUTP OUTN 0.5f
CWOP OUTP VSS 3.8f
CWON OUTN VSS 4.0f
.ends bf_rpair
