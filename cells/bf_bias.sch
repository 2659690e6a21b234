v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_bias: beta multiplier with start-up, VBN/VBP mirrors, replica half-slice and VBS servo; PD_BIAS high turns it off} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=VSS}
C {opin.sym} -600 -540 0 0 {name=p2 lab=VBN}
C {opin.sym} -600 -510 0 0 {name=p3 lab=VBP}
C {opin.sym} -600 -480 0 0 {name=p4 lab=VBS}
C {ipin.sym} -600 -450 0 0 {name=p5 lab=PD_BIAS}
T {Beta multiplier (MB1, MB2 = 4 MB1, RB; MP1/MP2): Iref ~ 8 uA at tt, constant gm. VBN is its nfet diode (L = 1); VBP is an output pfet diode (MP3, 8 Iref from MB3, L = 4 as the fold sources) outside the core loop.} -400 -660 0 0 0.2 0.2 {}
T {Replica half-slice (MR*) at VMID = 0.68 VDD; its shifter is driven from its own folding node AR (a = ab at balance), and its own copy of the slices' common-mode loop (MRCT, MRC1, MRC2, MRSD) holds GR on VBS as each slice holds (G5 + G6)/2 on VBS. Target VT = 0.76 VDD from a kit-resistor divider (choice: the fold sources keep Vsd = 0.24 VDD at every supply for ro1; 1.30 V at 1.71 V, inside 1.23-1.51). A = VBS + Vsg5: the servo compares GR with GT (VT through a copy of the shifter carrying the replica's current, so GT - GR = VT - AR) and sets VBS.} -400 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MB1: VBN diode, L = 1; 2 uA/um} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MB2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=RS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {MB2: K = 4 copies of MB1 (nf)} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 0 0 0 {name=RB L=17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=RS}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=VSS}
T {RB: 8 kohm (0.69 x 17 um) sets Iref ~ 8 uA at tt (constant gm); its drop reads Iref in the start-up bench} 580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP1 L=4 W=26.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 980 30 0 1 {name=l14 lab=VBN}
C {lab_pin.sym} 980 0 0 1 {name=l15 lab=VDD}
T {MP1: mirror into MB1} 900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP2 L=4 W=26.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 1300 30 0 1 {name=l18 lab=PB}
C {lab_pin.sym} 1300 0 0 1 {name=l19 lab=VDD}
T {MP2: core pfet diode, L as the fold sources, 0.3 uA/um} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MB3 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l20 lab=VBP}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 1620 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l23 lab=VSS}
T {MB3: 8 Iref into the VBP output diode, outside the core loop: VBP drives 62 fold-source gates (~500 pF) and must slew in a few us (4 Iref: start-up 8.8 us at ss_cold)} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP3 L=4 W=242 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VBP}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VDD}
T {MP3: VBP output diode, W/L as M1 scaled to 64 uA at tt (M1 takes 1.79x the tail), in M1's 11 um fingers} -60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=MSU1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l28 lab=SUS}
C {lab_pin.sym} 300 260 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 340 290 0 1 {name=l30 lab=SU}
C {lab_pin.sym} 340 260 0 1 {name=l31 lab=VDD}
T {MSU1 start-up pull-up: W/L = 0.42/8, ~1.4 uA: weak against MSU2} 260 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MSU2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l32 lab=SU}
C {lab_pin.sym} 620 260 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 660 290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 660 260 0 1 {name=l35 lab=VSS}
T {MSU2: pulls SU low once VBN is up} 580 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MSU3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l36 lab=PB}
C {lab_pin.sym} 940 260 0 0 {name=l37 lab=SU}
C {lab_pin.sym} 980 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 980 260 0 1 {name=l39 lab=VSS}
T {MSU3: kicks PB low at zero current} 900 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 260 0 0 {name=RD1 L=72.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 1 {name=l40 lab=VTOP}
C {lab_pin.sym} 1280 290 0 1 {name=l41 lab=VT}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=VSS}
T {RD1..RD3: divider, 280 kohm, 6.5 uA, fed through MSD (about 0.88 kohm, 5.7 mV): RD1 is 0.95 um shorter than the 73 um it had without MSD, which keeps VT within 0.31 mV of that divider at every corner (scratch operating point); VT = 0.757 VDD (A target, fold Vsd = 0.243 VDD), VMID = 0.68 VDD (T16 at 1.8 V); 0.76 VDD put the slices' A 6 mV higher at ff_hot once the common-mode loop tracked the replica closely, and fold_ro1_ro3 fell to 14.9} 1220 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 260 0 0 {name=RD2 L=23.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 230 0 1 {name=l43 lab=VT}
C {lab_pin.sym} 1600 290 0 1 {name=l44 lab=VMID}
C {lab_pin.sym} 1580 260 0 0 {name=l45 lab=VSS}
T {RD2} 1540 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 520 0 0 {name=RD3 L=203.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l46 lab=VMID}
C {lab_pin.sym} 0 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=VSS}
T {RD3} -60 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MR7 L=1.9 W=54.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l49 lab=RT}
C {lab_pin.sym} 300 520 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 340 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 340 520 0 1 {name=l52 lab=VSS}
T {MR7: the replica half-slice is four halves wide (x4 W, x4 current, same densities, fingers as wide as those drawn in bf_pre: the model bins by finger width): its mismatch moves node A of every slice times 1/(1 - alpha), so its area is four halves' (a_cm sigma at ss_cold 29 -> 23 mV, 30 samples, extracted slices); MR7 = two slice tails M7} 260 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MR3 L=0.15 W=320 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l53 lab=AR}
C {lab_pin.sym} 620 520 0 0 {name=l54 lab=VMID}
C {lab_pin.sym} 660 550 0 1 {name=l55 lab=RT}
C {lab_pin.sym} 660 520 0 1 {name=l56 lab=VSS}
T {MR3: four M3} 580 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=MR1 L=4 W=880 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 940 520 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 980 550 0 1 {name=l59 lab=AR}
C {lab_pin.sym} 980 520 0 1 {name=l60 lab=VDD}
T {MR1: four M1} 900 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=MR5 L=0.2 W=64 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l61 lab=AR}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=GR}
C {lab_pin.sym} 1300 550 0 1 {name=l63 lab=OR}
C {lab_pin.sym} 1300 520 0 1 {name=l64 lab=AR}
T {MR5: four M5, gate from its own shifter (a = ab at balance)} 1220 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MRF L=1.2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l69 lab=AR}
C {lab_pin.sym} 20 810 0 1 {name=l70 lab=SR}
C {lab_pin.sym} 20 780 0 1 {name=l71 lab=SR}
T {MRF: four MF5, body on SR (isolated p-well, as MF5)} -60 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 780 0 0 {name=RR L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 750 0 1 {name=l72 lab=SR}
C {lab_pin.sym} 320 810 0 1 {name=l73 lab=GR}
C {lab_pin.sym} 300 780 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 780 0 0 {name=RR2 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 750 0 1 {name=l72_rr2 lab=SR}
C {lab_pin.sym} 360 810 0 1 {name=l73_rr2 lab=GR}
C {lab_pin.sym} 340 780 0 0 {name=l74_rr2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 780 0 0 {name=RR3 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 750 0 1 {name=l72_rr3 lab=SR}
C {lab_pin.sym} 400 810 0 1 {name=l73_rr3 lab=GR}
C {lab_pin.sym} 380 780 0 0 {name=l74_rr3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 780 0 0 {name=RR4 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 750 0 1 {name=l72_rr4 lab=SR}
C {lab_pin.sym} 440 810 0 1 {name=l73_rr4 lab=GR}
C {lab_pin.sym} 420 780 0 0 {name=l74_rr4 lab=VSS}
T {RR..RR4: R5 four times in parallel} 260 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=MRS L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l75 lab=GR}
C {lab_pin.sym} 620 780 0 0 {name=l76 lab=SKR}
C {lab_pin.sym} 660 810 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 660 780 0 1 {name=l78 lab=VSS}
T {MRS: four MS5, gate SKR from the replica's loop} 580 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=MRSN L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l79 lab=GR}
C {lab_pin.sym} 940 780 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 980 810 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 980 780 0 1 {name=l82 lab=VSS}
T {MRSN: four MS5N} 900 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 780 0 0 {name=MRD L=1.6 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l83 lab=OR}
C {lab_pin.sym} 1260 780 0 0 {name=l84 lab=OR}
C {lab_pin.sym} 1300 810 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1300 780 0 1 {name=l86 lab=VSS}
T {MRD: four MD1} 1220 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 780 0 0 {name=RRB L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 750 0 1 {name=l87 lab=OR}
C {lab_pin.sym} 1600 810 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1580 780 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 780 0 0 {name=RRB2 L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 750 0 1 {name=l87_rrb2 lab=OR}
C {lab_pin.sym} 1640 810 0 1 {name=l88_rrb2 lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l89_rrb2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 780 0 0 {name=RRB3 L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 750 0 1 {name=l87_rrb3 lab=OR}
C {lab_pin.sym} 1680 810 0 1 {name=l88_rrb3 lab=VSS}
C {lab_pin.sym} 1660 780 0 0 {name=l89_rrb3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 780 0 0 {name=RRB4 L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 750 0 1 {name=l87_rrb4 lab=OR}
C {lab_pin.sym} 1720 810 0 1 {name=l88_rrb4 lab=VSS}
C {lab_pin.sym} 1700 780 0 0 {name=l89_rrb4 lab=VSS}
T {RRB..RRB4: RB1 four times in parallel} 1540 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1040 0 0 {name=MTF L=1.2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 300 1040 0 0 {name=l96 lab=VT}
C {lab_pin.sym} 340 1070 0 1 {name=l97 lab=ST}
C {lab_pin.sym} 340 1040 0 1 {name=l98 lab=ST}
T {MTF: shifter copy on VT, four MF5 as the replica's, body on ST (isolated p-well)} 260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1040 0 0 {name=RT1 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1010 0 1 {name=l99 lab=ST}
C {lab_pin.sym} 640 1070 0 1 {name=l100 lab=GT}
C {lab_pin.sym} 620 1040 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 1040 0 0 {name=RT2 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 680 1010 0 1 {name=l99_rt2 lab=ST}
C {lab_pin.sym} 680 1070 0 1 {name=l100_rt2 lab=GT}
C {lab_pin.sym} 660 1040 0 0 {name=l101_rt2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1040 0 0 {name=RT3 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1010 0 1 {name=l99_rt3 lab=ST}
C {lab_pin.sym} 720 1070 0 1 {name=l100_rt3 lab=GT}
C {lab_pin.sym} 700 1040 0 0 {name=l101_rt3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 1040 0 0 {name=RT4 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 1010 0 1 {name=l99_rt4 lab=ST}
C {lab_pin.sym} 760 1070 0 1 {name=l100_rt4 lab=GT}
C {lab_pin.sym} 740 1040 0 0 {name=l101_rt4 lab=VSS}
T {RT1..RT4: R5 four times in parallel} 580 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=MTS L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l102 lab=GT}
C {lab_pin.sym} 940 1040 0 0 {name=l103 lab=SKR}
C {lab_pin.sym} 980 1070 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 980 1040 0 1 {name=l105 lab=VSS}
T {MTS: four MS5 on SKR: the target copy carries the replica shifter's current} 900 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=MTSN L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l106 lab=GT}
C {lab_pin.sym} 1260 1040 0 0 {name=l107 lab=VBN}
C {lab_pin.sym} 1300 1070 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1300 1040 0 1 {name=l109 lab=VSS}
T {MTSN: four MS5N; keeps GT low enough for the servo pair at VBS = 0 (start-up)} 1220 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=MA7 L=4 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1580 1040 0 0 {name=l111 lab=VBP}
C {lab_pin.sym} 1620 1070 0 1 {name=l112 lab=SA}
C {lab_pin.sym} 1620 1040 0 1 {name=l113 lab=VDD}
T {MA7: servo tail from VBP, W/L = 28/4, about 7 uA at tt (was 112/4, 28 uA, to slew 62 sink gates): VBS now drives only the slices' reference gates MC2A/B (about 1.3 pF with CC), and the 28 uA tail would put the servo's unity gain near the replica loop's pole; startup bench: servo settles in 73-101 ns, 0.6-1.8 % overshoot} 1540 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MA1 L=1 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l114 lab=SA}
C {lab_pin.sym} -20 1300 0 0 {name=l115 lab=GT}
C {lab_pin.sym} 20 1330 0 1 {name=l116 lab=XA}
C {lab_pin.sym} 20 1300 0 1 {name=l117 lab=SA}
T {MA1: pfet pair W/L = 64/1 (4x the area of 32/0.5: its offset moves node A of every slice), weak inversion: inputs at the low shifter outputs (0.2-0.65 V), sources below VDD - 0.2 V at ss_cold even at start-up (W=8 L=1 starved the tail there); GT side (to the mirror diode). The sign is the reverse of the first servo's: VBS now raises GR through the replica's loop} -60 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1300 0 0 {name=MA2 L=1 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l118 lab=SA}
C {lab_pin.sym} 300 1300 0 0 {name=l119 lab=GR}
C {lab_pin.sym} 340 1330 0 1 {name=l120 lab=VBS}
C {lab_pin.sym} 340 1300 0 1 {name=l121 lab=SA}
T {MA2: GR side, drives VBS: GR low pulls VBS up} 260 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1300 0 0 {name=MA3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l122 lab=XA}
C {lab_pin.sym} 620 1300 0 0 {name=l123 lab=XA}
C {lab_pin.sym} 660 1330 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 660 1300 0 1 {name=l125 lab=VSS}
T {MA3: nfet mirror diode, L = 2, W = 4: keeps XA low enough that MA1 stays saturated when GR is low; at W = 2 with the 28 uA tail the operating point fell into a second state with both shifters collapsed (ff_hot)} 580 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=MA4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l126 lab=VBS}
C {lab_pin.sym} 940 1300 0 0 {name=l127 lab=XA}
C {lab_pin.sym} 980 1330 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 980 1300 0 1 {name=l129 lab=VSS}
T {MA4: mirror output} 900 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1300 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l130 lab=VBS}
C {lab_pin.sym} 1280 1330 0 1 {name=l131 lab=VSS}
T {CC: 1 pF MIM (22 x 22 um) on VBS with the 31 slices' reference gates (~1.3 pF): the servo's dominant pole (loop gain ~ gm_a / s C, VBS to GR ~ 1 through the replica's loop)} 1220 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1820 0 0 {name=CDN model=cap_mim_m3_1 W=16 L=16 MF=4 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 1 {name=l150 lab=VBN}
C {lab_pin.sym} 640 1850 0 1 {name=l151 lab=VSS}
T {CDN: 2 pF MIM on VBN (2 x 2 units of 16 x 16 um: the kit's unit is 30 um at most): a common-mode input step moves the tails, whose Cgd kick VBN; from the bias diode (1/gm ~ 10 kohm) VBN recovered over ~5 ns and A's common mode, which turns any current error into 1/(gm5 (1 - alpha)) of voltage, drifted with it (reg_step common mode 7.3-7.9 ns). CDN cuts the kick ~10x; it slows the beta multiplier's start (startup bench) but stays off the VBS servo loop} 580 1870 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1820 0 0 {name=CDP model=cap_mim_m3_1 W=16 L=16 MF=4 spiceprefix=X}
C {lab_pin.sym} 960 1790 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 960 1850 0 1 {name=l153 lab=VBP}
T {CDP: 2 pF MIM from VDD to VBP (a pfet gate line, decoupled to the rail its sources sit on), for the same reason. No such cap on VBS: 2 pF there slowed the servo past its 200 ns row (232 ns at ss_cold)} 900 1870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MRCT L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l901 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l902 lab=VBP}
C {lab_pin.sym} 20 2130 0 1 {name=l903 lab=CSR}
C {lab_pin.sym} 20 2100 0 1 {name=l904 lab=VDD}
T {MRCT: two MCT (the replica is four halves, two slices' loops)} -60 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2100 0 0 {name=MRC1 L=0.35 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2070 0 1 {name=l905 lab=CSR}
C {lab_pin.sym} 300 2100 0 0 {name=l906 lab=GR}
C {lab_pin.sym} 340 2130 0 1 {name=l907 lab=VSS}
C {lab_pin.sym} 340 2100 0 1 {name=l908 lab=CSR}
T {MRC1: four MC1A-sized sense devices, all on GR; n-well on CSR} 260 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2100 0 0 {name=MRC2 L=0.35 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2070 0 1 {name=l909 lab=CSR}
C {lab_pin.sym} 620 2100 0 0 {name=l910 lab=VBS}
C {lab_pin.sym} 660 2130 0 1 {name=l911 lab=SKR}
C {lab_pin.sym} 660 2100 0 1 {name=l912 lab=CSR}
T {MRC2: four MC2A-sized reference devices on VBS} 580 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2100 0 0 {name=MRSD L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2070 0 1 {name=l913 lab=SKR}
C {lab_pin.sym} 940 2100 0 0 {name=l914 lab=SKR}
C {lab_pin.sym} 980 2130 0 1 {name=l915 lab=VSS}
C {lab_pin.sym} 980 2100 0 1 {name=l916 lab=VSS}
T {MRSD: two MSD, SKR diode} 900 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2360 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=lpd1a lab=VDD}
C {lab_pin.sym} -20 2360 0 0 {name=lpd1b lab=PD_BIAS}
C {lab_pin.sym} 20 2390 0 1 {name=lpd1c lab=PDB}
C {lab_pin.sym} 20 2360 0 1 {name=lpd1d lab=VDD}
T {MPI: PD_BIAS inverter, logic-size; PDB drives the three pfet switches} -60 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2360 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2330 0 1 {name=lpd2a lab=PDB}
C {lab_pin.sym} 300 2360 0 0 {name=lpd2b lab=PD_BIAS}
C {lab_pin.sym} 340 2390 0 1 {name=lpd2c lab=VSS}
C {lab_pin.sym} 340 2360 0 1 {name=lpd2d lab=VSS}
T {MNI: inverter pull-down} 260 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2360 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2330 0 1 {name=lpd3a lab=VBN}
C {lab_pin.sym} 620 2360 0 0 {name=lpd3b lab=PD_BIAS}
C {lab_pin.sym} 660 2390 0 1 {name=lpd3c lab=VSS}
C {lab_pin.sym} 660 2360 0 1 {name=lpd3d lab=VSS}
T {MSN: VBN to VSS in power-down (every tail, MB1-MB3, MR7, loop sinks off)} 580 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2360 0 0 {name=MSP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2330 0 1 {name=lpd4a lab=VDD}
C {lab_pin.sym} 940 2360 0 0 {name=lpd4b lab=PDB}
C {lab_pin.sym} 980 2390 0 1 {name=lpd4c lab=VBP}
C {lab_pin.sym} 980 2360 0 1 {name=lpd4d lab=VDD}
T {MSP: VBP to VDD in power-down (every VBP gate off: fold sources, loop tails, MR1, MRCT, MA7, MP3); 4/0.15 against 500 pF of fold gates, which it charges once on entry} 900 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2360 0 0 {name=MSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2330 0 1 {name=lpd5a lab=VDD}
C {lab_pin.sym} 1260 2360 0 0 {name=lpd5b lab=PDB}
C {lab_pin.sym} 1300 2390 0 1 {name=lpd5c lab=PB}
C {lab_pin.sym} 1300 2360 0 1 {name=lpd5d lab=VDD}
T {MSB: PB to VDD in power-down (the core's pfet mirror MP1/MP2 cut)} 1220 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2360 0 0 {name=MSS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2330 0 1 {name=lpd6a lab=VDD}
C {lab_pin.sym} 1580 2360 0 0 {name=lpd6b lab=PD_BIAS}
C {lab_pin.sym} 1620 2390 0 1 {name=lpd6c lab=SUS}
C {lab_pin.sym} 1620 2360 0 1 {name=lpd6d lab=VDD}
T {MSS: supply of MSU1, the start-up's always-on branch (1.4 uA), opened in power-down} 1540 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=MSU L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=lpd7a lab=SU}
C {lab_pin.sym} -20 2620 0 0 {name=lpd7b lab=PD_BIAS}
C {lab_pin.sym} 20 2650 0 1 {name=lpd7c lab=VSS}
C {lab_pin.sym} 20 2620 0 1 {name=lpd7d lab=VSS}
T {MSU: SU to VSS in power-down, so MSU3's gate does not float and cannot kick PB; when PD_BIAS falls, SU rises through MSU1 and MSU3 restarts the core from zero current, as on the supply ramp} -60 2670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2620 0 0 {name=MSD L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2590 0 1 {name=lpd8a lab=VDD}
C {lab_pin.sym} 300 2620 0 0 {name=lpd8b lab=PD_BIAS}
C {lab_pin.sym} 340 2650 0 1 {name=lpd8c lab=VTOP}
C {lab_pin.sym} 340 2620 0 1 {name=lpd8d lab=VDD}
T {MSD: opens the target divider RD1-RD3 in power-down (6.4 uA); its on-resistance (about 0.88 kohm) is taken from RD1} 260 2670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2620 0 0 {name=MSV L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2590 0 1 {name=lpd9a lab=VBS}
C {lab_pin.sym} 620 2620 0 0 {name=lpd9b lab=PD_BIAS}
C {lab_pin.sym} 660 2650 0 1 {name=lpd9c lab=VSS}
C {lab_pin.sym} 660 2620 0 1 {name=lpd9d lab=VSS}
T {MSV: VBS held at VSS in power-down through a switch, so no gate floats (the servo's tail MA7 is off)} 580 2670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MBK L=0.5 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=lbk1a lab=BKS}
C {lab_pin.sym} -20 2880 0 0 {name=lbk1b lab=VBN}
C {lab_pin.sym} 20 2910 0 1 {name=lbk1c lab=VSS}
C {lab_pin.sym} 20 2880 0 1 {name=lbk1d lab=VSS}
T {MBK: wake-up boost sink on VBP while BST is high, about 40 Iref from VBN (0.35 mA at tt, 0.24 mA at ss_cold): VBP slews the fold sources' gates (about 400 pF from VDD) in about 1 us, not 4.5 us, at ss_cold; L = 0.5 as its current needs no precision} -60 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2880 0 0 {name=MBE L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2850 0 1 {name=lbk2a lab=VBP}
C {lab_pin.sym} 300 2880 0 0 {name=lbk2b lab=BST}
C {lab_pin.sym} 340 2910 0 1 {name=lbk2c lab=BKS}
C {lab_pin.sym} 340 2880 0 1 {name=lbk2d lab=VSS}
T {MBE: the boost's switch} 260 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2880 0 0 {name=MPK L=4 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2850 0 1 {name=lbk3a lab=VDD}
C {lab_pin.sym} 620 2880 0 0 {name=lbk3b lab=VBP}
C {lab_pin.sym} 660 2910 0 1 {name=lbk3c lab=BK}
C {lab_pin.sym} 660 2880 0 1 {name=lbk3d lab=VDD}
T {MPK: four fingers of MP3 on VBP: 4/22 of MP3's current, 1.45 Iref when settled} 580 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2880 0 0 {name=MNK L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2850 0 1 {name=lbk4a lab=BK}
C {lab_pin.sym} 940 2880 0 0 {name=lbk4b lab=VBN}
C {lab_pin.sym} 980 2910 0 1 {name=lbk4c lab=VSS}
C {lab_pin.sym} 980 2880 0 1 {name=lbk4d lab=VSS}
T {MNK: MB1's size, 1 Iref: BK rises, and the boost stops, once MP3 carries 0.69 of its final current; the 31 % margin holds the boost off in normal operation: it is 8 sigma of the MPK-MNK mismatch (3.6 %, 30 seeds at ss_cold, scratch)} 900 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2880 0 0 {name=MKP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2850 0 1 {name=lbk5a lab=VDD}
C {lab_pin.sym} 1260 2880 0 0 {name=lbk5b lab=PDB}
C {lab_pin.sym} 1300 2910 0 1 {name=lbk5c lab=BK}
C {lab_pin.sym} 1300 2880 0 1 {name=lbk5d lab=VDD}
T {MKP: BK held high in power-down, so the boost is off there (no leakage through MBK) and starts when VBN rises} 1220 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2880 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 1 {name=lbk6a lab=VDD}
C {lab_pin.sym} 1580 2880 0 0 {name=lbk6b lab=BK}
C {lab_pin.sym} 1620 2910 0 1 {name=lbk6c lab=BST}
C {lab_pin.sym} 1620 2880 0 1 {name=lbk6d lab=VDD}
T {MPB, MNB: BK inverted to BST, logic size} 1540 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3140 0 0 {name=MNB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=lbk7a lab=BST}
C {lab_pin.sym} -20 3140 0 0 {name=lbk7b lab=BK}
C {lab_pin.sym} 20 3170 0 1 {name=lbk7c lab=VSS}
C {lab_pin.sym} 20 3140 0 1 {name=lbk7d lab=VSS}
T {MNB} -60 3190 0 0 0.15 0.15 {}
