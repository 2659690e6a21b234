v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_pre: folded feedforward-regulated cascode (FRC) preamplifier, one per slice} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=INP}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=INN}
C {opin.sym} -600 -480 0 0 {name=p4 lab=OUTP}
C {opin.sym} -600 -450 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -600 -420 0 0 {name=p6 lab=VBN}
C {ipin.sym} -600 -390 0 0 {name=p7 lab=VBP}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=VBS}
T {Sign: INP up draws more from A, less flows through M5 into OUTN: OUTP - OUTN follows INP - INN.} -400 -660 0 0 0.2 0.2 {}
T {Each cascode gate is driven from the other half: G5 = alpha*AB - V0, G6 = alpha*A - V0 (shifter = follower + R drop + sink).} -400 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M7 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M7 tail: mirror of VBN (MB1 W=4 L=1, 2 uA/um); W=16 for 32 uA at tt; Vdsat ~0.1 V keeps it saturated at T1, ss_cold} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M3 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {M3 input: L=0.15 so ro3 is small (ro1 >= 10 ro3 at every corner, the Gm/Ro formulas; L=0.2 gave a 24% Ro error at ff_hot); W=100 nf=20 (15 um2): sigma(Vgs) ~1.3 mV a device, pair ~1.8 mV, the largest offset term; W=120 slowed recovery (node A/AB C); weak inversion} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M4 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=AB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {M4: as M3 (separate instance)} 580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M1 L=4 W=92 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=A}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {M1 fold source: L=4 for ro1 >= 13 ro3 at every corner (Ro formula within 20%; L=2 gave 21% at ss_cold); W/L=23 for Vdsat <= 0.23 V at ff_hot with Vsd = 0.2 VDD; I1 = I3 + I5 = 29 uA at tt} 900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M2 L=4 W=92 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=AB}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {M2: as M1} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.3 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=A}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=G5}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=D5}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=A}
T {M5 cascode: body at source (no gmb, lower Vsg); small W=8 keeps C_G5 low (the shifter pole limits the loop; W=16 gave 52% overshoot at ff_hot); I5 = 12 uA at tt, gm5 ~ 160 uS} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M6 L=0.3 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=AB}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=G6}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=D6}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=AB}
T {M6: as M5} -60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 260 0 0 {name=RD5 L=2.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=D5}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=OUTN}
C {lab_pin.sym} 300 260 0 0 {name=l31 lab=VSS}
T {RD5: 2 kohm in series with M5 drain: its drop reads M5 current in benches (no meter in the cell); 30 mV, negligible against the cascode Ro} 260 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 260 0 0 {name=RD6 L=2.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 230 0 1 {name=l32 lab=D6}
C {lab_pin.sym} 640 290 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=VSS}
T {RD6: as RD5} 580 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MF5 L=1.2 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 940 260 0 0 {name=l36 lab=AB}
C {lab_pin.sym} 980 290 0 1 {name=l37 lab=SF5}
C {lab_pin.sym} 980 260 0 1 {name=l38 lab=VSS}
T {MF5 follower: gate on AB (no DC load on AB); body effect gives alpha ~ 0.83; W/L=2 in strong inversion makes most of the shift; WL=2.9 um2 for sigma(a_cm) <= 30 mV (a_cm = dV/(1-alpha))} 900 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 260 0 0 {name=R5 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 1 {name=l39 lab=SF5}
C {lab_pin.sym} 1280 290 0 1 {name=l40 lab=G5}
C {lab_pin.sym} 1260 260 0 0 {name=l41 lab=VSS}
T {R5: fixed drop on the sink current, kept small (3.7 k, ~60 mV): R5*C_G5 lags the feedforward path (18.6 k gave 45% overshoot); it narrows the follower current range over corners} 1220 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MS5 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l42 lab=G5}
C {lab_pin.sym} 1580 260 0 0 {name=l43 lab=VBS}
C {lab_pin.sym} 1620 290 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l45 lab=VSS}
T {MS5 sink: gate VBS from the replica servo sets V0; Vds = G5 ~0.25 V at ss_cold; W/L=16/2: Vdsat ~0.11 V there, gm/I ~14 for current matching (a_cm)} 1540 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MS5N L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l46 lab=G5}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=VSS}
T {MS5N: fixed part of the sink from VBN (W/L = 1/2, ~1 uA at tt, below the least need at ff_hot): the shifter conducts before the servo acts (start-up; without it 14.6 us at ff_hot); VBS trims the rest} -60 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MF6 L=1.2 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 300 520 0 0 {name=l51 lab=A}
C {lab_pin.sym} 340 550 0 1 {name=l52 lab=SF6}
C {lab_pin.sym} 340 520 0 1 {name=l53 lab=VSS}
T {MF6: as MF5, gate on A} 260 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 520 0 0 {name=R6 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 490 0 1 {name=l54 lab=SF6}
C {lab_pin.sym} 640 550 0 1 {name=l55 lab=G6}
C {lab_pin.sym} 620 520 0 0 {name=l56 lab=VSS}
T {R6: as R5} 580 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MS6 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l57 lab=G6}
C {lab_pin.sym} 940 520 0 0 {name=l58 lab=VBS}
C {lab_pin.sym} 980 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 980 520 0 1 {name=l60 lab=VSS}
T {MS6: as MS5} 900 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MS6N L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l61 lab=G6}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1300 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1300 520 0 1 {name=l64 lab=VSS}
T {MS6N: as MS5N} 1220 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MD1 L=1.2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 1620 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l68 lab=VSS}
T {MD1 diode load: W=1.2 L=1.2: sigma(Vgs) 3.8 mV (0.6/0.5 gave 11.6 mV, 3.0 mV of slice offset: short-L excess mismatch); W/L=1 keeps the output CM near 0.9 V (nfet StrongARM input); L not longer: its gate C sets the output pole and the recovery} 1540 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MX1 L=1.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=OUTP}
C {lab_pin.sym} 20 810 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=VSS}
T {MX1 cross-coupled load: W/L 0.38 vs 1.0: gm ratio 0.35-0.39 over corners (<= 0.5, never latching); L=1.3 (0.65 um2): 0.75 mV referred; its gate sits on the other output (0.84/2.0 slowed recovery past the ss_cold limit)} -60 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=MD2 L=1.2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 300 780 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 340 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 340 780 0 1 {name=l76 lab=VSS}
T {MD2: as MD1} 260 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=MX2 L=1.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l77 lab=OUTP}
C {lab_pin.sym} 620 780 0 0 {name=l78 lab=OUTN}
C {lab_pin.sym} 660 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 660 780 0 1 {name=l80 lab=VSS}
T {MX2: as MX1} 580 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 780 0 0 {name=MK1 L=4 W=15.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 940 780 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 980 810 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 980 780 0 1 {name=l84 lab=VDD}
T {MK1 keep-alive: W=15.6 L=4, 4.6 uA at tt (3.3 ss_cold, 6.4 ff_hot) from VBP, 3x the first cut: the half whose cascode is cut off after a full-scale input holds its output up and recovers sooner; L=4 for matching (0.13 mV referred)} 900 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=MK2 L=4 W=15.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 1300 810 0 1 {name=l87 lab=OUTP}
C {lab_pin.sym} 1300 780 0 1 {name=l88 lab=VDD}
T {MK2: as MK1} 1220 830 0 0 0.15 0.15 {}
C {capa.sym} 1600 780 0 0 {name=Cw_a m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 750 0 1 {name=l89 lab=A}
C {lab_pin.sym} 1600 810 0 1 {name=l90 lab=VSS}
T {estimated wire load} 1540 830 0 0 0.15 0.15 {}
C {capa.sym} 0 1040 0 0 {name=Cw_ab m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1010 0 1 {name=l91 lab=AB}
C {lab_pin.sym} 0 1070 0 1 {name=l92 lab=VSS}
T {estimated wire load} -60 1090 0 0 0.15 0.15 {}
C {capa.sym} 320 1040 0 0 {name=Cw_g5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1010 0 1 {name=l93 lab=G5}
C {lab_pin.sym} 320 1070 0 1 {name=l94 lab=VSS}
T {estimated wire load} 260 1090 0 0 0.15 0.15 {}
C {capa.sym} 640 1040 0 0 {name=Cw_g6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1010 0 1 {name=l95 lab=G6}
C {lab_pin.sym} 640 1070 0 1 {name=l96 lab=VSS}
T {estimated wire load} 580 1090 0 0 0.15 0.15 {}
C {capa.sym} 960 1040 0 0 {name=Cw_outp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1010 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} 960 1070 0 1 {name=l98 lab=VSS}
T {estimated wire load} 900 1090 0 0 0.15 0.15 {}
C {capa.sym} 1280 1040 0 0 {name=Cw_outn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1010 0 1 {name=l99 lab=OUTN}
C {lab_pin.sym} 1280 1070 0 1 {name=l100 lab=VSS}
T {estimated wire load} 1220 1090 0 0 0.15 0.15 {}
C {capa.sym} 1600 1040 0 0 {name=Cw_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1010 0 1 {name=l101 lab=TAIL}
C {lab_pin.sym} 1600 1070 0 1 {name=l102 lab=VSS}
T {estimated wire load} 1540 1090 0 0 0.15 0.15 {}
C {capa.sym} 0 1300 0 0 {name=Cw_d5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1270 0 1 {name=l103 lab=D5}
C {lab_pin.sym} 0 1330 0 1 {name=l104 lab=VSS}
T {estimated wire load} -60 1350 0 0 0.15 0.15 {}
C {capa.sym} 320 1300 0 0 {name=Cw_d6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1270 0 1 {name=l105 lab=D6}
C {lab_pin.sym} 320 1330 0 1 {name=l106 lab=VSS}
T {estimated wire load} 260 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1560 0 0 {name=MC1 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l111 lab=OUTP}
C {lab_pin.sym} 940 1560 0 0 {name=l112 lab=OUTP}
C {lab_pin.sym} 980 1590 0 1 {name=l113 lab=OUTN}
C {lab_pin.sym} 980 1560 0 1 {name=l114 lab=VSS}
T {MC1 swing clamp OUTP -> OUTN (lvt diode, W=0.5 L=0.35 min size: it bridges the outputs, so its C counts twice): off at the signal (no DC gain change), conducts past |OUTP-OUTN| ~0.6-0.75 V: the low output stays at 0.26 V (ss_cold) to 0.46 V (ff_hot) after a full-scale sample instead of 0.03-0.06 V} 900 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1560 0 0 {name=MC2 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l115 lab=OUTN}
C {lab_pin.sym} 1260 1560 0 0 {name=l116 lab=OUTN}
C {lab_pin.sym} 1300 1590 0 1 {name=l117 lab=OUTP}
C {lab_pin.sym} 1300 1560 0 1 {name=l118 lab=VSS}
T {MC2: as MC1, OUTN -> OUTP} 1220 1610 0 0 0.15 0.15 {}
