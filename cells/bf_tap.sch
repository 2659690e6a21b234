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
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RA L=5.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=HI}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=LO}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 0 0 0 {name=RB L=5.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=HI}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=LO}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 0 0 0 {name=RC L=5.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=HI}
C {lab_pin.sym} 640 30 0 1 {name=l8 lab=LO}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 0 0 0 {name=RD L=5.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 1 {name=l10 lab=HI}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=LO}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1280 0 0 0 {name=RE L=5.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=HI}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=LO}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 0 0 0 {name=RF L=5.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l16 lab=HI}
C {lab_pin.sym} 1600 30 0 1 {name=l17 lab=LO}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VSS}
T {RA-RF: R_u = six res_high_po_5p73 at L = 5.6 um in parallel (drawn side by side, one guard ring): 65.0 ohm at tt (71.9 ss_cold, 57.9 ff_hot)} -60 50 0 0 0.15 0.15 {}
T {34 um of poly width puts the heads at 15 % of R_u (45 % at the former 2 x L = 1 um); 193 um2 of body; R_u near 65 ohm keeps the tap's Thevenin resistance} -60 70 0 0 0.15 0.15 {}
T {separate instances, so each takes its own mismatch draw} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l19 lab=HI}
C {lab_pin.sym} 1920 30 0 1 {name=l20 lab=VSS}
T {C1: kit MIM 20 x 20 um = 0.8 pF, top plate (c0) on HI: 31 latches firing at once moved T16 by 3.3 mV on the bare ladder, 0.47 mV with it (tt, first cut)} 1860 50 0 0 0.15 0.15 {}
