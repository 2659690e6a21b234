v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_bias: beta multiplier with start-up, VBN/VBP mirrors, replica half-slice and VBS servo} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=VSS}
C {opin.sym} -600 -540 0 0 {name=p2 lab=VBN}
C {opin.sym} -600 -510 0 0 {name=p3 lab=VBP}
C {opin.sym} -600 -480 0 0 {name=p4 lab=VBS}
C {ipin.sym} -600 -450 0 0 {name=p5 lab=PD_BIAS}
T {Beta multiplier (MB1, MB2 = 4 MB1, RB; MP1/MP2): Iref ~ 8 uA at tt, constant gm. VBN is its nfet diode (L = 1 as the tails); VBP is an output pfet diode (MP3, 8 Iref from MB3, L = 4 as the fold sources) outside the core loop.} -400 -660 0 0 0.2 0.2 {}
T {Replica half-slice (MR*) at VMID = 0.68 VDD; its shifter is driven from its own folding node AR (a = ab at balance), and its own copy of the slices' common-mode loop (MRCT, MRC1, MRC2, MRSD) holds GR on VBS as each slice holds (G5 + G6)/2 on VBS. Target VT = 0.76 VDD from a kit-resistor divider (choice: the fold sources keep Vsd = 0.24 VDD at every supply for ro1; 1.30 V at 1.71 V, inside 1.23-1.51). A = VBS + Vsg5: the servo compares GR with GT (VT through a copy of the shifter carrying the replica's current, so GT - GR = VT - AR) and sets VBS.} -400 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MB1: VBN diode, L = 1 as the tails; 2 uA/um} -60 50 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 260 0 0 {name=RD1 L=73 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 1 {name=l40 lab=VTOP}
C {lab_pin.sym} 1280 290 0 1 {name=l41 lab=VT}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=VSS}
T {RD1..RD3: divider, 280 kohm, 6.5 uA: VT = 0.757 VDD (A target, fold Vsd = 0.243 VDD), VMID = 0.68 VDD (T16 at 1.8 V); 0.76 VDD put the slices' A 6 mV higher at ff_hot once the common-mode loop tracked the replica closely, and fold_ro1_ro3 fell to 14.9} 1220 310 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MR7 L=1 W=39.2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
T {Power-down: PD_BIAS high pulls VBN to VSS and VBP to VDD, cuts the beta multiplier (PB to VDD), the start-up's supply and the target divider, and holds VBS low. Switches at L = 0.15.} -400 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l1000 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l1001 lab=PD_BIAS}
C {lab_pin.sym} 20 2430 0 1 {name=l1002 lab=PDB}
C {lab_pin.sym} 20 2400 0 1 {name=l1003 lab=VDD}
T {MPI/MNI: PD_BIAS inverted for the pfet switches} -60 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2400 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2370 0 1 {name=l1004 lab=PDB}
C {lab_pin.sym} 300 2400 0 0 {name=l1005 lab=PD_BIAS}
C {lab_pin.sym} 340 2430 0 1 {name=l1006 lab=VSS}
C {lab_pin.sym} 340 2400 0 1 {name=l1007 lab=VSS}
T {MNI} 260 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2400 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=l1008 lab=VBN}
C {lab_pin.sym} 620 2400 0 0 {name=l1009 lab=PD_BIAS}
C {lab_pin.sym} 660 2430 0 1 {name=l1010 lab=VSS}
C {lab_pin.sym} 660 2400 0 1 {name=l1011 lab=VSS}
T {MSN: VBN to VSS in power-down: tails, MB3 off} 580 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2400 0 0 {name=MSP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l1012 lab=VDD}
C {lab_pin.sym} 940 2400 0 0 {name=l1013 lab=PDB}
C {lab_pin.sym} 980 2430 0 1 {name=l1014 lab=VBP}
C {lab_pin.sym} 980 2400 0 1 {name=l1015 lab=VDD}
T {MSP: VBP to VDD in power-down: fold sources, MR1, MA7, MRCT off} 900 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2400 0 0 {name=MSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l1016 lab=VDD}
C {lab_pin.sym} 1260 2400 0 0 {name=l1017 lab=PDB}
C {lab_pin.sym} 1300 2430 0 1 {name=l1018 lab=PB}
C {lab_pin.sym} 1300 2400 0 1 {name=l1019 lab=VDD}
T {MSB: PB to VDD: beta multiplier's pfets off} 1220 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MSS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l1020 lab=VDD}
C {lab_pin.sym} 1580 2400 0 0 {name=l1021 lab=PD_BIAS}
C {lab_pin.sym} 1620 2430 0 1 {name=l1022 lab=SUS}
C {lab_pin.sym} 1620 2400 0 1 {name=l1023 lab=VDD}
T {MSS: cuts the start-up's always-on branch (MSU1)} 1540 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2660 0 0 {name=MSU L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l1024 lab=SU}
C {lab_pin.sym} -20 2660 0 0 {name=l1025 lab=PD_BIAS}
C {lab_pin.sym} 20 2690 0 1 {name=l1026 lab=VSS}
C {lab_pin.sym} 20 2660 0 1 {name=l1027 lab=VSS}
T {MSU: holds SU low so that MSU3 stays off} -60 2710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2660 0 0 {name=MSD L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2630 0 1 {name=l1028 lab=VDD}
C {lab_pin.sym} 300 2660 0 0 {name=l1029 lab=PD_BIAS}
C {lab_pin.sym} 340 2690 0 1 {name=l1030 lab=VTOP}
C {lab_pin.sym} 340 2660 0 1 {name=l1031 lab=VDD}
T {MSD: opens the target divider RD1-RD3} 260 2710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2660 0 0 {name=MSV L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2630 0 1 {name=l1032 lab=VBS}
C {lab_pin.sym} 620 2660 0 0 {name=l1033 lab=PD_BIAS}
C {lab_pin.sym} 660 2690 0 1 {name=l1034 lab=VSS}
C {lab_pin.sym} 660 2660 0 1 {name=l1035 lab=VSS}
T {MSV: holds VBS at VSS, so no gate floats} 580 2710 0 0 0.15 0.15 {}
