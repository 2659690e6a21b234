v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_latch: nfet-input StrongARM on VDD (evaluates while CLK high) and kit NAND SR latch on VDDD} -900 -900 0 0 0.4 0.4 {}
T {Q = 1 when INP > INN: INP wins, DN and then ON fall first; ON low sets the SR latch.} -900 -850 0 0 0.25 0.25 {}
T {While CLK is low the four pfet switches hold DN, DP, ON, OP at VDD and the tail is off (no static current).} -900 -828 0 0 0.25 0.25 {}
T {Energy a decision: DN, DP and one of ON/OP swing rail to rail: 6.0 uA from VDD at 100 MHz, tt (6.5 ff_hot; budget 15 uA).} -900 -806 0 0 0.25 0.25 {}
T {INP, INN come from the preamp outputs (common mode 0.7-0.9 V), which the nfet pair wants.} -900 -784 0 0 0.25 0.25 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -670 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -800 -640 0 0 {name=p3 lab=VSS}
C {ipin.sym} -800 -610 0 0 {name=p4 lab=INP}
C {ipin.sym} -800 -580 0 0 {name=p5 lab=INN}
C {ipin.sym} -800 -550 0 0 {name=p6 lab=CLK}
C {opin.sym} -800 -520 0 0 {name=p7 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=M1 L=0.2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} -180 270 0 1 {name=l1 lab=DN}
C {lab_pin.sym} -180 330 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} -220 300 0 0 {name=l3 lab=INP}
C {lab_pin.sym} -180 300 0 1 {name=l4 lab=VSS}
T {M1/M2: input pair, W/L = 24/0.2 (4.8 um2, 4 fingers): 3x the area of 8/0.2 (latch sigma(Vos) 6.0 mV, 20 samples, tt), since} -140 290 0 0 0.2 0.2 {}
T {the preamp gain is now 3.5-3.8 (was 8.6): slice offset sigma 2.23-2.26 mV (30 samples, every corner, schematic). Short L: at ss_cold} -140 312 0 0 0.2 0.2 {}
T {the input common mode leaves ~0.15-0.3 V of overdrive, so a high W/L is what makes DN/DP fall fast: decision bench 0.95 ns, ss_cold.} -140 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 L=0.2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 320 330 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=VSS}
T {M2: as M1 (its own instance: its own mismatch draw)} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 450 0 0 {name=MT L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 70 420 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 70 480 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 30 450 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 70 450 0 1 {name=l12 lab=VSS}
T {MT: clocked tail, W = 6 L = 0.15: a switch (~300 ohm on) that leaves the pair most of its Vgs} 110 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} -180 120 0 1 {name=l13 lab=ON}
C {lab_pin.sym} -180 180 0 1 {name=l14 lab=DN}
C {lab_pin.sym} -220 150 0 0 {name=l15 lab=OP}
C {lab_pin.sym} -180 150 0 1 {name=l16 lab=VSS}
T {M3/M4: nfet cross pair, W = 2 L = 0.15: min L for regeneration speed (tau ~ C/gm)} -140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 320 120 0 1 {name=l17 lab=OP}
C {lab_pin.sym} 320 180 0 1 {name=l18 lab=DP}
C {lab_pin.sym} 280 150 0 0 {name=l19 lab=ON}
C {lab_pin.sym} 320 150 0 1 {name=l20 lab=VSS}
T {M4: as M3} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} -180 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -180 30 0 1 {name=l22 lab=ON}
C {lab_pin.sym} -220 0 0 0 {name=l23 lab=OP}
C {lab_pin.sym} -180 0 0 1 {name=l24 lab=VDD}
T {M5/M6: pfet cross pair, W = 2 L = 0.15: restores the winning output to VDD} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l26 lab=OP}
C {lab_pin.sym} 280 0 0 0 {name=l27 lab=ON}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=VDD}
T {M6: as M5} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} -480 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -480 30 0 1 {name=l30 lab=ON}
C {lab_pin.sym} -520 0 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} -480 0 0 1 {name=l32 lab=VDD}
T {MR1-MR4: reset switches, W = 0.5 L = 0.15: precharge 5 fF nodes in << 5 ns, little load} -440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l34 lab=OP}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VDD}
T {MR2: as MR1} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 200 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} -480 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -480 230 0 1 {name=l38 lab=DN}
C {lab_pin.sym} -520 200 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} -480 200 0 1 {name=l40 lab=VDD}
T {MR3: as MR1} -440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 620 230 0 1 {name=l42 lab=DP}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=VDD}
T {MR4: as MR1} 660 190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1100 0 0 0 {name=XSR1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 -20 0 0 {name=l45 lab=ON}
C {lab_pin.sym} 1040 20 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1160 0 0 1 {name=l47 lab=Q}
C {sky130_stdcells/nand2_1.sym} 1100 200 0 0 {name=XSR2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 180 0 0 {name=l48 lab=OP}
C {lab_pin.sym} 1040 220 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1160 200 0 1 {name=l50 lab=QB}
T {XSR1/XSR2: SR latch, kit sky130_fd_sc_hd__nand2_1 on VDDD: holds Q while the StrongARM resets} 1000 -80 0 0 0.2 0.2 {}
T {(ON, OP both high); Q = NAND(ON, QB), so ON low (INP > INN) sets Q = 1.} 1000 -60 0 0 0.2 0.2 {}
