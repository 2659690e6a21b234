v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_pre: folded feedforward-regulated cascode (FRC) preamplifier, one per slice} -400 -700 0 0 0.4 0.4 {}
T {Sign: INP up draws more from A, less flows through M5 into OUTN: OUTP - OUTN follows INP - INN.} -400 -660 0 0 0.2 0.2 {}
T {Each cascode gate is driven from the other half: G5 = alpha*AB - V0, G6 = alpha*A - V0 (shifter = follower + R drop + sink); a local common-mode loop (MCT, MC1A/B, MC2A/B, MSD) holds (G5 + G6)/2 on VBS, so node A's common mode is VBS + Vsg5, not (Vsg5 - V0)/(1 - alpha).} -400 -630 0 0 0.2 0.2 {}
T {tt / ss_cold / ff_hot at T16 (preamp_ac's operating point, extracted slice): tail 37 / 27 / 52 uA, fold 56 / 41 / 78 uA, shifter 31 / 47 / 17 uA, common-mode loop 4 / 3 / 6 uA, 178 / 179 / 196 uA a slice from VDD.} -400 -600 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=INP}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=INN}
C {opin.sym} -600 -480 0 0 {name=p4 lab=OUTP}
C {opin.sym} -600 -450 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -600 -420 0 0 {name=p6 lab=VBN}
C {ipin.sym} -600 -390 0 0 {name=p7 lab=VBP}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=VBS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M7 L=1.9 W=27.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M7 tail: mirror of VBN, 36 uA at tt; L = 1.9, the longest whose four fingers a half fit under the input quad, loses 2.2 % of its current from T16 down to T1 at ss_hot_low, where the tail node sits at 0.34 V (3.6 % at L = 1), so the bottom slice keeps more of its gain; more W lowers the recovery margin at ss_cold, less raises the noise at T1 at ss_hot_low; nf = 8 (3.42 um fingers)} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M3 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {M3 input: W*L = 12 um2 (offset 1.8-2.2 mV in all, 30 samples; 100/0.15 left 2.5 mV in the first cut); its sources are most of the tail node's capacitance, which only the tail discharges after a sample above the tap: at 120/0.15 the preamplifier's output was 10 mV on the wrong side at ss_cold 2 ns later, at 80/0.15 it is 6-8 mV right; L=0.15 keeps ro3 low (ro1 >= 15 ro3); weak inversion, gm3 0.44 mS at tt; nf=16 for the cross-quad} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M4 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=AB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {M4: as M3 (separate instance)} 580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M1 L=4 W=220 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=A}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {M1 fold source: 1.51-1.53x the tail at every corner, so a fully steered half keeps half the tail in its cascode; L=4 W/L=55 for ro1 >= 15 ro3 at Vsd = 0.24 VDD (L=3.5, 5, 6 gave less); its noise is most of the preamp noise; nf as drawn (11 um fingers: the model bins by finger width)} 900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M2 L=4 W=220 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=AB}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {M2: as M1} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=A}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=G5}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=A}
T {M5 cascode: body at source; 37 uA, gm5 453 uS at tt for the node ratio (0.54-0.58); L=0.2 for ro5 (x < 0.2); W=18 gave 19 % overshoot at ff_hot, W=14 left the sinks under 50 mV with mismatch at ss_cold} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M6 L=0.2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=AB}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=G6}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=AB}
T {M6: as M5} -60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MF5 L=1.2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=AB}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=SF5}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=SF5}
T {MF5 follower: body on its source in an isolated p-well (deep n-well): differential alpha 0.90-0.98 (body on VSS gave 0.79-0.84); the common-mode loop takes the common-mode gain to 0.33-0.41 (VBS held), so shifter and cascode errors reach node A times 1.5-1.7, not 5-6; W/L = 4/1.2: with no body effect the shift moves from the resistor into the overdrive, which costs half the output resistance (Vov/2I against R = V/I)} 260 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MF6 L=1.2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=A}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=SF6}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=SF6}
T {MF6: as MF5, gate on A, body on SF6} 580 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 260 0 0 {name=R5 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 230 0 1 {name=l37 lab=G5}
C {lab_pin.sym} 960 290 0 1 {name=l38 lab=SF5}
C {lab_pin.sym} 940 260 0 0 {name=l39 lab=VSS}
T {R5: 0.35 x 1.5 um drop (about 1.4 k); L=5 with W=8 followers gave 26-28 % differential overshoot (G5 lagged node A)} 900 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 260 0 0 {name=R6 L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 1 {name=l40 lab=G6}
C {lab_pin.sym} 1280 290 0 1 {name=l41 lab=SF6}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=VSS}
T {R6: as R5} 1220 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MS5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=G5}
C {lab_pin.sym} 1580 260 0 0 {name=l44 lab=SK}
C {lab_pin.sym} 1620 290 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l46 lab=VSS}
T {MS5 sink: gate SK from the common-mode loop, 16x MSD; 16/1 (4 um fingers) carries 16-47 uA with G5 >= 0.23 V at ss_cold; 32/1 put more capacitance on SK and G5; its gm sets the loop gain} 1540 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MS6 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l47 lab=G6}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=SK}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=VSS}
T {MS6: as MS5} -60 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MS5N L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l51 lab=G5}
C {lab_pin.sym} 300 520 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 340 550 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 340 520 0 1 {name=l54 lab=VSS}
T {MS5N: fixed part of the sink from VBN, ~1 uA: the shifter conducts before the servo acts (start-up)} 260 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MS6N L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l55 lab=G6}
C {lab_pin.sym} 620 520 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 660 550 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 660 520 0 1 {name=l58 lab=VSS}
T {MS6N: as MS5N} 580 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MD1 L=1.6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 940 520 0 0 {name=l60 lab=OUTN}
C {lab_pin.sym} 980 550 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 980 520 0 1 {name=l62 lab=VSS}
T {MD1 diode load: sets the output common mode; W/L 1.25 for gain 3.3-4.3 with the larger gm3; W*L = 3.2 um2: its gate is most of the output's capacitance, and 2.5/2 decided wrong after full scale at ff_rc_high, 1.25/1 raised flicker noise to 0.64 mV at the hot crossings} 900 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MD2 L=1.6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l63 lab=OUTP}
C {lab_pin.sym} 1260 520 0 0 {name=l64 lab=OUTP}
C {lab_pin.sym} 1300 550 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1300 520 0 1 {name=l66 lab=VSS}
T {MD2: as MD1} 1220 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 520 0 0 {name=RB1 L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 490 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 1600 550 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1580 520 0 0 {name=l69 lab=VSS}
T {RB1 bleed: 31 k carries most of the cascode current, so the diode gm sets R_L (gain 3.3-4.3) at an output common mode of 0.81-0.95 V; 100 and 200 um raised the common mode at 105 C until the high side's cascode left saturation (two wrong decisions at ss_hot_low)} 1540 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 780 0 0 {name=RB2 L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 1 {name=l70 lab=OUTP}
C {lab_pin.sym} 0 810 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=VSS}
T {RB2: as RB1} -60 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 750 0 1 {name=l73 lab=A}
C {lab_pin.sym} 320 810 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 640 750 0 1 {name=l75 lab=AB}
C {lab_pin.sym} 640 810 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 960 750 0 1 {name=l77 lab=G5}
C {lab_pin.sym} 960 810 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1280 750 0 1 {name=l79 lab=G6}
C {lab_pin.sym} 1280 810 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1600 750 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 1600 810 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 0 1010 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 0 1070 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 320 1010 0 1 {name=l85 lab=TAIL}
C {lab_pin.sym} 320 1070 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MCT L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l901 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l902 lab=VBP}
C {lab_pin.sym} 20 1330 0 1 {name=l903 lab=CS}
C {lab_pin.sym} 20 1300 0 1 {name=l904 lab=VDD}
T {MCT: loop tail from VBP, 16/4 at M1's density: 4.1 / 3.0 / 5.8 uA (tt / ss_cold / ff_hot)} -60 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1300 0 0 {name=MC1A L=0.35 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l905 lab=CS}
C {lab_pin.sym} 300 1300 0 0 {name=l906 lab=G5}
C {lab_pin.sym} 340 1330 0 1 {name=l907 lab=VSS}
C {lab_pin.sym} 340 1300 0 1 {name=l908 lab=CS}
T {MC1A, MC1B sense pair: gates on G5 and G6, drains to VSS: their summed current reads (G5 + G6)/2 and cancels the difference, with no resistor loading G5/G6; 4/0.35 in four 1 um fingers, weak inversion; pfets, as the gates sit at 0.23-0.65 V; n-well on CS. 1/0.35 left a_cm sigma at 24.6 mV (ss_cold), 4/0.35 gives 20.7} 260 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=MC1B L=0.35 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l909 lab=CS}
C {lab_pin.sym} 620 1300 0 0 {name=l910 lab=G6}
C {lab_pin.sym} 660 1330 0 1 {name=l911 lab=VSS}
C {lab_pin.sym} 660 1300 0 1 {name=l912 lab=CS}
T {MC1B: as MC1A, gate on G6} 580 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=MC2A L=0.35 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l913 lab=CS}
C {lab_pin.sym} 940 1300 0 0 {name=l914 lab=VBS}
C {lab_pin.sym} 980 1330 0 1 {name=l915 lab=SK}
C {lab_pin.sym} 980 1300 0 1 {name=l916 lab=CS}
T {MC2A, MC2B reference side: gates on VBS from the replica servo, drains into MSD; (G5 + G6)/2 above VBS raises SK, the sinks pull G5 and G6 back} 900 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1300 0 0 {name=MC2B L=0.35 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l917 lab=CS}
C {lab_pin.sym} 1260 1300 0 0 {name=l918 lab=VBS}
C {lab_pin.sym} 1300 1330 0 1 {name=l919 lab=SK}
C {lab_pin.sym} 1300 1300 0 1 {name=l920 lab=CS}
T {MC2B: as MC2A} 1220 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MSD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l921 lab=SK}
C {lab_pin.sym} 1580 1300 0 0 {name=l922 lab=SK}
C {lab_pin.sym} 1620 1330 0 1 {name=l923 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l924 lab=VSS}
T {MSD: SK diode, 1/16 of a sink (L as the sinks): 1.1-2.2 uA of the pair set 16-47 uA in each sink} 1540 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CA5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l925 lab=A}
C {lab_pin.sym} 0 1590 0 1 {name=l926 lab=SK}
T {CA5: 35 fF MIM, A to SK (CA6: AB to SK): a fast common-mode path: A's common mode moves SK at once and the sinks answer before the pair does; a difference cancels on SK. In scratch runs it took the common-mode settling from about 8 ns to 2-3 ns and the differential overshoot at ff_hot from 20 to 15 %} -60 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1560 0 0 {name=CA6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l927 lab=AB}
C {lab_pin.sym} 320 1590 0 1 {name=l928 lab=SK}
T {CA6: as CA5, from AB} 260 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1560 0 0 {name=CF5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 1 {name=l929 lab=AB}
C {lab_pin.sym} 640 1590 0 1 {name=l930 lab=G5}
T {CF5: 4x4 MIM, AB to G5 (CF6: A to G6): a noiseless fast path around the shifter, against G5 lagging node A (overshoot); 6x6 with a 3x3 CGG across G5-G6 cost the recovery row at ss_cold on the extracted slice (preamp output 23 mV on the wrong side at the clock edge); 3x3 left 20.1 % of overshoot at ff_hot with the 80/0.15 input pair} 580 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1560 0 0 {name=CF6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1530 0 1 {name=l931 lab=A}
C {lab_pin.sym} 960 1590 0 1 {name=l932 lab=G6}
T {CF6: as CF5, A to G6} 900 1610 0 0 0.15 0.15 {}
