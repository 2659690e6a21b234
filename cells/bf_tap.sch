v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_tap: one ladder unit R_u from LO (toward VREFN) to HI, and the tap decoupling on HI} -600 -500 0 0 0.4 0.4 {}
T {bf_ladder (top/bf_ladder.spice) chains 32 of them; unit k ends on tap T_k, unit 32 on VREFP.} -600 -460 0 0 0.25 0.25 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=LO}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=HI}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RA L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=HI}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=LO}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {RA/RB: R_u = RA || RB, two res_high_po_5p73 at L = 1.0 (0.17 square): 64.7 ohm at tt (72.0 ss_cold, 57.3 ff_hot);} -60 50 0 0 0.15 0.15 {}
T {11.5 um2 of poly for matching; separate instances, so each takes its own mismatch draw} -60 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 0 0 0 {name=RB L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=HI}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=LO}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=HI}
C {lab_pin.sym} 640 30 0 1 {name=l8 lab=VSS}
T {C1: kit MIM 20 x 20 um = 0.8 pF: 31 latches firing at once moved T16 by 3.3 mV on the bare ladder, 0.47 mV with it (tt, first cut)} 580 50 0 0 0.15 0.15 {}
C {capa.sym} 960 0 0 0 {name=Cw_hi m=1 value=2f}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=HI}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=VSS}
T {estimated wire load, tap to its slice} 900 50 0 0 0.15 0.15 {}
