v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_ladder: reference ladder, 32 equal res_high_po units, taps T1 (near VREFN) .. T31} -600 -1300 0 0 0.4 0.4 {}
T {Unit R_u: R<k>a || R<k>b, two res_high_po_5p73, each L = 1.0 um (0.17 square, >= 0.15 sq), drawn} -600 -1260 0 0 0.25 0.25 {}
T {as separate instances so each takes its own mismatch draw (m= copies would share one).} -600 -1238 0 0 0.25 0.25 {}
T {Kit model: 2 heads 345.8/(w+0.16) = 59 ohm + body 325 ohm/sq * (L+0.247)/5.73 = 71 ohm, so 130 ohm} -600 -1216 0 0 0.25 0.25 {}
T {a segment, R_u = 64.7 ohm at tt (ss_cold 72.0, ff_hot 57.3; at tt, -40/105 C: 63.7/66.4 ohm, the} -600 -1194 0 0 0.25 0.25 {}
T {body tc1 of +514 ppm/K against the heads' none). 32 R_u = 2.07 kohm: 0.31 mA from 0.64 V at tt} -600 -1172 0 0 0.25 0.25 {}
T {(0.28 ss_cold, 0.35 ff_hot; budget 0.2-0.4 mA). Mid-scale Thevenin 8 R_u + pins = 0.52 kohm.} -600 -1150 0 0 0.25 0.25 {}
T {C1..C31 (XC* in the netlist): kit MIM (cap_mim_m3_1) 20 x 20 um = 0.8 pF on every tap. One slice firing alone moves} -600 -1128 0 0 0.25 0.25 {}
T {T16 by only 0.1 mV (kickback bench), but in the ADC all 31 latches fire at once and the preamps far} -600 -1106 0 0 0.25 0.25 {}
T {from VIN, saturated, pass their kicks to their taps (T8 moved 4 mV): with 31 real slices on the bare} -600 -1084 0 0 0.25 0.25 {}
T {ladder T16 moved 3.3 mV within the cycle, 1.4 mV with 0.4 pF a tap, 0.47 mV with 0.8 pF (tt).} -600 -1062 0 0 0.25 0.25 {}
T {Tap time constant 0.52 kohm * 0.8 pF = 0.4 ns, well inside the 10 ns period.} -600 -1040 0 0 0.25 0.25 {}
T {Wide and short: 11.5 um2 of poly a unit for matching: tap error sigma 0.022 LSB at T8, T16, T24} -600 -1018 0 0 0.25 0.25 {}
T {from the kit mismatch model (20 samples, tt), and little 1/f.} -600 -996 0 0 0.25 0.25 {}
T {VSS: body (substrate/well) terminal of every unit.} -600 -974 0 0 0.25 0.25 {}
T {Cw_T*: estimated wire load, tap to its slice (2 fF each).} -600 -952 0 0 0.25 0.25 {}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -900 -775 0 0 {name=p2 lab=VREFN}
C {opin.sym} -900 -750 0 0 {name=p3 lab=T1}
C {opin.sym} -900 -725 0 0 {name=p4 lab=T2}
C {opin.sym} -900 -700 0 0 {name=p5 lab=T3}
C {opin.sym} -900 -675 0 0 {name=p6 lab=T4}
C {opin.sym} -900 -650 0 0 {name=p7 lab=T5}
C {opin.sym} -900 -625 0 0 {name=p8 lab=T6}
C {opin.sym} -900 -600 0 0 {name=p9 lab=T7}
C {opin.sym} -900 -575 0 0 {name=p10 lab=T8}
C {opin.sym} -900 -550 0 0 {name=p11 lab=T9}
C {opin.sym} -900 -525 0 0 {name=p12 lab=T10}
C {opin.sym} -900 -500 0 0 {name=p13 lab=T11}
C {opin.sym} -900 -475 0 0 {name=p14 lab=T12}
C {opin.sym} -900 -450 0 0 {name=p15 lab=T13}
C {opin.sym} -900 -425 0 0 {name=p16 lab=T14}
C {opin.sym} -900 -400 0 0 {name=p17 lab=T15}
C {opin.sym} -900 -375 0 0 {name=p18 lab=T16}
C {opin.sym} -900 -350 0 0 {name=p19 lab=T17}
C {opin.sym} -900 -325 0 0 {name=p20 lab=T18}
C {opin.sym} -900 -300 0 0 {name=p21 lab=T19}
C {opin.sym} -900 -275 0 0 {name=p22 lab=T20}
C {opin.sym} -900 -250 0 0 {name=p23 lab=T21}
C {opin.sym} -900 -225 0 0 {name=p24 lab=T22}
C {opin.sym} -900 -200 0 0 {name=p25 lab=T23}
C {opin.sym} -900 -175 0 0 {name=p26 lab=T24}
C {opin.sym} -900 -150 0 0 {name=p27 lab=T25}
C {opin.sym} -900 -125 0 0 {name=p28 lab=T26}
C {opin.sym} -900 -100 0 0 {name=p29 lab=T27}
C {opin.sym} -900 -75 0 0 {name=p30 lab=T28}
C {opin.sym} -900 -50 0 0 {name=p31 lab=T29}
C {opin.sym} -900 -25 0 0 {name=p32 lab=T30}
C {opin.sym} -900 0 0 0 {name=p33 lab=T31}
C {iopin.sym} -900 25 0 0 {name=p34 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1920 0 0 {name=R1a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1890 0 1 {name=l1 lab=T1}
C {lab_pin.sym} 0 1950 0 1 {name=l2 lab=VREFN}
C {lab_pin.sym} -20 1920 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1920 0 0 {name=R1b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1890 0 1 {name=l4 lab=T1}
C {lab_pin.sym} 120 1950 0 1 {name=l5 lab=VREFN}
C {lab_pin.sym} 100 1920 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1840 0 0 {name=R2a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1810 0 1 {name=l7 lab=T2}
C {lab_pin.sym} 0 1870 0 1 {name=l8 lab=T1}
C {lab_pin.sym} -20 1840 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1840 0 0 {name=R2b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1810 0 1 {name=l10 lab=T2}
C {lab_pin.sym} 120 1870 0 1 {name=l11 lab=T1}
C {lab_pin.sym} 100 1840 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1760 0 0 {name=R3a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1730 0 1 {name=l13 lab=T3}
C {lab_pin.sym} 0 1790 0 1 {name=l14 lab=T2}
C {lab_pin.sym} -20 1760 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1760 0 0 {name=R3b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1730 0 1 {name=l16 lab=T3}
C {lab_pin.sym} 120 1790 0 1 {name=l17 lab=T2}
C {lab_pin.sym} 100 1760 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1680 0 0 {name=R4a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1650 0 1 {name=l19 lab=T4}
C {lab_pin.sym} 0 1710 0 1 {name=l20 lab=T3}
C {lab_pin.sym} -20 1680 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1680 0 0 {name=R4b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1650 0 1 {name=l22 lab=T4}
C {lab_pin.sym} 120 1710 0 1 {name=l23 lab=T3}
C {lab_pin.sym} 100 1680 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1600 0 0 {name=R5a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l25 lab=T5}
C {lab_pin.sym} 0 1630 0 1 {name=l26 lab=T4}
C {lab_pin.sym} -20 1600 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1600 0 0 {name=R5b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1570 0 1 {name=l28 lab=T5}
C {lab_pin.sym} 120 1630 0 1 {name=l29 lab=T4}
C {lab_pin.sym} 100 1600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1520 0 0 {name=R6a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1490 0 1 {name=l31 lab=T6}
C {lab_pin.sym} 0 1550 0 1 {name=l32 lab=T5}
C {lab_pin.sym} -20 1520 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1520 0 0 {name=R6b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1490 0 1 {name=l34 lab=T6}
C {lab_pin.sym} 120 1550 0 1 {name=l35 lab=T5}
C {lab_pin.sym} 100 1520 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1440 0 0 {name=R7a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 1 {name=l37 lab=T7}
C {lab_pin.sym} 0 1470 0 1 {name=l38 lab=T6}
C {lab_pin.sym} -20 1440 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1440 0 0 {name=R7b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1410 0 1 {name=l40 lab=T7}
C {lab_pin.sym} 120 1470 0 1 {name=l41 lab=T6}
C {lab_pin.sym} 100 1440 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1360 0 0 {name=R8a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1330 0 1 {name=l43 lab=T8}
C {lab_pin.sym} 0 1390 0 1 {name=l44 lab=T7}
C {lab_pin.sym} -20 1360 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1360 0 0 {name=R8b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1330 0 1 {name=l46 lab=T8}
C {lab_pin.sym} 120 1390 0 1 {name=l47 lab=T7}
C {lab_pin.sym} 100 1360 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1280 0 0 {name=R9a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1250 0 1 {name=l49 lab=T9}
C {lab_pin.sym} 0 1310 0 1 {name=l50 lab=T8}
C {lab_pin.sym} -20 1280 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1280 0 0 {name=R9b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1250 0 1 {name=l52 lab=T9}
C {lab_pin.sym} 120 1310 0 1 {name=l53 lab=T8}
C {lab_pin.sym} 100 1280 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1200 0 0 {name=R10a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l55 lab=T10}
C {lab_pin.sym} 0 1230 0 1 {name=l56 lab=T9}
C {lab_pin.sym} -20 1200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1200 0 0 {name=R10b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1170 0 1 {name=l58 lab=T10}
C {lab_pin.sym} 120 1230 0 1 {name=l59 lab=T9}
C {lab_pin.sym} 100 1200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1120 0 0 {name=R11a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l61 lab=T11}
C {lab_pin.sym} 0 1150 0 1 {name=l62 lab=T10}
C {lab_pin.sym} -20 1120 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1120 0 0 {name=R11b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1090 0 1 {name=l64 lab=T11}
C {lab_pin.sym} 120 1150 0 1 {name=l65 lab=T10}
C {lab_pin.sym} 100 1120 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1040 0 0 {name=R12a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 1 {name=l67 lab=T12}
C {lab_pin.sym} 0 1070 0 1 {name=l68 lab=T11}
C {lab_pin.sym} -20 1040 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1040 0 0 {name=R12b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1010 0 1 {name=l70 lab=T12}
C {lab_pin.sym} 120 1070 0 1 {name=l71 lab=T11}
C {lab_pin.sym} 100 1040 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 960 0 0 {name=R13a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 1 {name=l73 lab=T13}
C {lab_pin.sym} 0 990 0 1 {name=l74 lab=T12}
C {lab_pin.sym} -20 960 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 960 0 0 {name=R13b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 930 0 1 {name=l76 lab=T13}
C {lab_pin.sym} 120 990 0 1 {name=l77 lab=T12}
C {lab_pin.sym} 100 960 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 880 0 0 {name=R14a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 850 0 1 {name=l79 lab=T14}
C {lab_pin.sym} 0 910 0 1 {name=l80 lab=T13}
C {lab_pin.sym} -20 880 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 880 0 0 {name=R14b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 850 0 1 {name=l82 lab=T14}
C {lab_pin.sym} 120 910 0 1 {name=l83 lab=T13}
C {lab_pin.sym} 100 880 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 800 0 0 {name=R15a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l85 lab=T15}
C {lab_pin.sym} 0 830 0 1 {name=l86 lab=T14}
C {lab_pin.sym} -20 800 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 800 0 0 {name=R15b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 770 0 1 {name=l88 lab=T15}
C {lab_pin.sym} 120 830 0 1 {name=l89 lab=T14}
C {lab_pin.sym} 100 800 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 720 0 0 {name=R16a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l91 lab=T16}
C {lab_pin.sym} 0 750 0 1 {name=l92 lab=T15}
C {lab_pin.sym} -20 720 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 720 0 0 {name=R16b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 690 0 1 {name=l94 lab=T16}
C {lab_pin.sym} 120 750 0 1 {name=l95 lab=T15}
C {lab_pin.sym} 100 720 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 640 0 0 {name=R17a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 1 {name=l97 lab=T17}
C {lab_pin.sym} 0 670 0 1 {name=l98 lab=T16}
C {lab_pin.sym} -20 640 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 640 0 0 {name=R17b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 610 0 1 {name=l100 lab=T17}
C {lab_pin.sym} 120 670 0 1 {name=l101 lab=T16}
C {lab_pin.sym} 100 640 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 560 0 0 {name=R18a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l103 lab=T18}
C {lab_pin.sym} 0 590 0 1 {name=l104 lab=T17}
C {lab_pin.sym} -20 560 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 560 0 0 {name=R18b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 530 0 1 {name=l106 lab=T18}
C {lab_pin.sym} 120 590 0 1 {name=l107 lab=T17}
C {lab_pin.sym} 100 560 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 480 0 0 {name=R19a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l109 lab=T19}
C {lab_pin.sym} 0 510 0 1 {name=l110 lab=T18}
C {lab_pin.sym} -20 480 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 480 0 0 {name=R19b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 450 0 1 {name=l112 lab=T19}
C {lab_pin.sym} 120 510 0 1 {name=l113 lab=T18}
C {lab_pin.sym} 100 480 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 400 0 0 {name=R20a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l115 lab=T20}
C {lab_pin.sym} 0 430 0 1 {name=l116 lab=T19}
C {lab_pin.sym} -20 400 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 400 0 0 {name=R20b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 370 0 1 {name=l118 lab=T20}
C {lab_pin.sym} 120 430 0 1 {name=l119 lab=T19}
C {lab_pin.sym} 100 400 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 320 0 0 {name=R21a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l121 lab=T21}
C {lab_pin.sym} 0 350 0 1 {name=l122 lab=T20}
C {lab_pin.sym} -20 320 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 320 0 0 {name=R21b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 290 0 1 {name=l124 lab=T21}
C {lab_pin.sym} 120 350 0 1 {name=l125 lab=T20}
C {lab_pin.sym} 100 320 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 240 0 0 {name=R22a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 1 {name=l127 lab=T22}
C {lab_pin.sym} 0 270 0 1 {name=l128 lab=T21}
C {lab_pin.sym} -20 240 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 240 0 0 {name=R22b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 210 0 1 {name=l130 lab=T22}
C {lab_pin.sym} 120 270 0 1 {name=l131 lab=T21}
C {lab_pin.sym} 100 240 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 160 0 0 {name=R23a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 1 {name=l133 lab=T23}
C {lab_pin.sym} 0 190 0 1 {name=l134 lab=T22}
C {lab_pin.sym} -20 160 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 160 0 0 {name=R23b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 130 0 1 {name=l136 lab=T23}
C {lab_pin.sym} 120 190 0 1 {name=l137 lab=T22}
C {lab_pin.sym} 100 160 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 80 0 0 {name=R24a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 1 {name=l139 lab=T24}
C {lab_pin.sym} 0 110 0 1 {name=l140 lab=T23}
C {lab_pin.sym} -20 80 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 80 0 0 {name=R24b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 50 0 1 {name=l142 lab=T24}
C {lab_pin.sym} 120 110 0 1 {name=l143 lab=T23}
C {lab_pin.sym} 100 80 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R25a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l145 lab=T25}
C {lab_pin.sym} 0 30 0 1 {name=l146 lab=T24}
C {lab_pin.sym} -20 0 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 0 0 0 {name=R25b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 1 {name=l148 lab=T25}
C {lab_pin.sym} 120 30 0 1 {name=l149 lab=T24}
C {lab_pin.sym} 100 0 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -80 0 0 {name=R26a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -110 0 1 {name=l151 lab=T26}
C {lab_pin.sym} 0 -50 0 1 {name=l152 lab=T25}
C {lab_pin.sym} -20 -80 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -80 0 0 {name=R26b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -110 0 1 {name=l154 lab=T26}
C {lab_pin.sym} 120 -50 0 1 {name=l155 lab=T25}
C {lab_pin.sym} 100 -80 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -160 0 0 {name=R27a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 1 {name=l157 lab=T27}
C {lab_pin.sym} 0 -130 0 1 {name=l158 lab=T26}
C {lab_pin.sym} -20 -160 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -160 0 0 {name=R27b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -190 0 1 {name=l160 lab=T27}
C {lab_pin.sym} 120 -130 0 1 {name=l161 lab=T26}
C {lab_pin.sym} 100 -160 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -240 0 0 {name=R28a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -270 0 1 {name=l163 lab=T28}
C {lab_pin.sym} 0 -210 0 1 {name=l164 lab=T27}
C {lab_pin.sym} -20 -240 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -240 0 0 {name=R28b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -270 0 1 {name=l166 lab=T28}
C {lab_pin.sym} 120 -210 0 1 {name=l167 lab=T27}
C {lab_pin.sym} 100 -240 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -320 0 0 {name=R29a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -350 0 1 {name=l169 lab=T29}
C {lab_pin.sym} 0 -290 0 1 {name=l170 lab=T28}
C {lab_pin.sym} -20 -320 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -320 0 0 {name=R29b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -350 0 1 {name=l172 lab=T29}
C {lab_pin.sym} 120 -290 0 1 {name=l173 lab=T28}
C {lab_pin.sym} 100 -320 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -400 0 0 {name=R30a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l175 lab=T30}
C {lab_pin.sym} 0 -370 0 1 {name=l176 lab=T29}
C {lab_pin.sym} -20 -400 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -400 0 0 {name=R30b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -430 0 1 {name=l178 lab=T30}
C {lab_pin.sym} 120 -370 0 1 {name=l179 lab=T29}
C {lab_pin.sym} 100 -400 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -480 0 0 {name=R31a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -510 0 1 {name=l181 lab=T31}
C {lab_pin.sym} 0 -450 0 1 {name=l182 lab=T30}
C {lab_pin.sym} -20 -480 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -480 0 0 {name=R31b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -510 0 1 {name=l184 lab=T31}
C {lab_pin.sym} 120 -450 0 1 {name=l185 lab=T30}
C {lab_pin.sym} 100 -480 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -560 0 0 {name=R32a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -590 0 1 {name=l187 lab=VREFP}
C {lab_pin.sym} 0 -530 0 1 {name=l188 lab=T31}
C {lab_pin.sym} -20 -560 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -560 0 0 {name=R32b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -590 0 1 {name=l190 lab=VREFP}
C {lab_pin.sym} 120 -530 0 1 {name=l191 lab=T31}
C {lab_pin.sym} 100 -560 0 0 {name=l192 lab=VSS}
C {capa.sym} 300 1880 0 0 {name=Cw_T1 m=1 value=2f}
C {lab_pin.sym} 300 1850 0 1 {name=l193 lab=T1}
C {lab_pin.sym} 300 1910 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1880 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1850 0 1 {name=l195 lab=T1}
C {lab_pin.sym} 450 1910 0 1 {name=l196 lab=VSS}
C {capa.sym} 300 1800 0 0 {name=Cw_T2 m=1 value=2f}
C {lab_pin.sym} 300 1770 0 1 {name=l197 lab=T2}
C {lab_pin.sym} 300 1830 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1800 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1770 0 1 {name=l199 lab=T2}
C {lab_pin.sym} 450 1830 0 1 {name=l200 lab=VSS}
C {capa.sym} 300 1720 0 0 {name=Cw_T3 m=1 value=2f}
C {lab_pin.sym} 300 1690 0 1 {name=l201 lab=T3}
C {lab_pin.sym} 300 1750 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1720 0 0 {name=C3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1690 0 1 {name=l203 lab=T3}
C {lab_pin.sym} 450 1750 0 1 {name=l204 lab=VSS}
C {capa.sym} 300 1640 0 0 {name=Cw_T4 m=1 value=2f}
C {lab_pin.sym} 300 1610 0 1 {name=l205 lab=T4}
C {lab_pin.sym} 300 1670 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1640 0 0 {name=C4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1610 0 1 {name=l207 lab=T4}
C {lab_pin.sym} 450 1670 0 1 {name=l208 lab=VSS}
C {capa.sym} 300 1560 0 0 {name=Cw_T5 m=1 value=2f}
C {lab_pin.sym} 300 1530 0 1 {name=l209 lab=T5}
C {lab_pin.sym} 300 1590 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1560 0 0 {name=C5 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1530 0 1 {name=l211 lab=T5}
C {lab_pin.sym} 450 1590 0 1 {name=l212 lab=VSS}
C {capa.sym} 300 1480 0 0 {name=Cw_T6 m=1 value=2f}
C {lab_pin.sym} 300 1450 0 1 {name=l213 lab=T6}
C {lab_pin.sym} 300 1510 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1480 0 0 {name=C6 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1450 0 1 {name=l215 lab=T6}
C {lab_pin.sym} 450 1510 0 1 {name=l216 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=Cw_T7 m=1 value=2f}
C {lab_pin.sym} 300 1370 0 1 {name=l217 lab=T7}
C {lab_pin.sym} 300 1430 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1400 0 0 {name=C7 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1370 0 1 {name=l219 lab=T7}
C {lab_pin.sym} 450 1430 0 1 {name=l220 lab=VSS}
C {capa.sym} 300 1320 0 0 {name=Cw_T8 m=1 value=2f}
C {lab_pin.sym} 300 1290 0 1 {name=l221 lab=T8}
C {lab_pin.sym} 300 1350 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1320 0 0 {name=C8 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1290 0 1 {name=l223 lab=T8}
C {lab_pin.sym} 450 1350 0 1 {name=l224 lab=VSS}
C {capa.sym} 300 1240 0 0 {name=Cw_T9 m=1 value=2f}
C {lab_pin.sym} 300 1210 0 1 {name=l225 lab=T9}
C {lab_pin.sym} 300 1270 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1240 0 0 {name=C9 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1210 0 1 {name=l227 lab=T9}
C {lab_pin.sym} 450 1270 0 1 {name=l228 lab=VSS}
C {capa.sym} 300 1160 0 0 {name=Cw_T10 m=1 value=2f}
C {lab_pin.sym} 300 1130 0 1 {name=l229 lab=T10}
C {lab_pin.sym} 300 1190 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1160 0 0 {name=C10 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1130 0 1 {name=l231 lab=T10}
C {lab_pin.sym} 450 1190 0 1 {name=l232 lab=VSS}
C {capa.sym} 300 1080 0 0 {name=Cw_T11 m=1 value=2f}
C {lab_pin.sym} 300 1050 0 1 {name=l233 lab=T11}
C {lab_pin.sym} 300 1110 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1080 0 0 {name=C11 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1050 0 1 {name=l235 lab=T11}
C {lab_pin.sym} 450 1110 0 1 {name=l236 lab=VSS}
C {capa.sym} 300 1000 0 0 {name=Cw_T12 m=1 value=2f}
C {lab_pin.sym} 300 970 0 1 {name=l237 lab=T12}
C {lab_pin.sym} 300 1030 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1000 0 0 {name=C12 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 970 0 1 {name=l239 lab=T12}
C {lab_pin.sym} 450 1030 0 1 {name=l240 lab=VSS}
C {capa.sym} 300 920 0 0 {name=Cw_T13 m=1 value=2f}
C {lab_pin.sym} 300 890 0 1 {name=l241 lab=T13}
C {lab_pin.sym} 300 950 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 920 0 0 {name=C13 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 890 0 1 {name=l243 lab=T13}
C {lab_pin.sym} 450 950 0 1 {name=l244 lab=VSS}
C {capa.sym} 300 840 0 0 {name=Cw_T14 m=1 value=2f}
C {lab_pin.sym} 300 810 0 1 {name=l245 lab=T14}
C {lab_pin.sym} 300 870 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 840 0 0 {name=C14 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 810 0 1 {name=l247 lab=T14}
C {lab_pin.sym} 450 870 0 1 {name=l248 lab=VSS}
C {capa.sym} 300 760 0 0 {name=Cw_T15 m=1 value=2f}
C {lab_pin.sym} 300 730 0 1 {name=l249 lab=T15}
C {lab_pin.sym} 300 790 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 760 0 0 {name=C15 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 730 0 1 {name=l251 lab=T15}
C {lab_pin.sym} 450 790 0 1 {name=l252 lab=VSS}
C {capa.sym} 300 680 0 0 {name=Cw_T16 m=1 value=2f}
C {lab_pin.sym} 300 650 0 1 {name=l253 lab=T16}
C {lab_pin.sym} 300 710 0 1 {name=l254 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 680 0 0 {name=C16 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 650 0 1 {name=l255 lab=T16}
C {lab_pin.sym} 450 710 0 1 {name=l256 lab=VSS}
C {capa.sym} 300 600 0 0 {name=Cw_T17 m=1 value=2f}
C {lab_pin.sym} 300 570 0 1 {name=l257 lab=T17}
C {lab_pin.sym} 300 630 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=C17 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 570 0 1 {name=l259 lab=T17}
C {lab_pin.sym} 450 630 0 1 {name=l260 lab=VSS}
C {capa.sym} 300 520 0 0 {name=Cw_T18 m=1 value=2f}
C {lab_pin.sym} 300 490 0 1 {name=l261 lab=T18}
C {lab_pin.sym} 300 550 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 520 0 0 {name=C18 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 490 0 1 {name=l263 lab=T18}
C {lab_pin.sym} 450 550 0 1 {name=l264 lab=VSS}
C {capa.sym} 300 440 0 0 {name=Cw_T19 m=1 value=2f}
C {lab_pin.sym} 300 410 0 1 {name=l265 lab=T19}
C {lab_pin.sym} 300 470 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 440 0 0 {name=C19 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 410 0 1 {name=l267 lab=T19}
C {lab_pin.sym} 450 470 0 1 {name=l268 lab=VSS}
C {capa.sym} 300 360 0 0 {name=Cw_T20 m=1 value=2f}
C {lab_pin.sym} 300 330 0 1 {name=l269 lab=T20}
C {lab_pin.sym} 300 390 0 1 {name=l270 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 360 0 0 {name=C20 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 330 0 1 {name=l271 lab=T20}
C {lab_pin.sym} 450 390 0 1 {name=l272 lab=VSS}
C {capa.sym} 300 280 0 0 {name=Cw_T21 m=1 value=2f}
C {lab_pin.sym} 300 250 0 1 {name=l273 lab=T21}
C {lab_pin.sym} 300 310 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 280 0 0 {name=C21 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 250 0 1 {name=l275 lab=T21}
C {lab_pin.sym} 450 310 0 1 {name=l276 lab=VSS}
C {capa.sym} 300 200 0 0 {name=Cw_T22 m=1 value=2f}
C {lab_pin.sym} 300 170 0 1 {name=l277 lab=T22}
C {lab_pin.sym} 300 230 0 1 {name=l278 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 200 0 0 {name=C22 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 170 0 1 {name=l279 lab=T22}
C {lab_pin.sym} 450 230 0 1 {name=l280 lab=VSS}
C {capa.sym} 300 120 0 0 {name=Cw_T23 m=1 value=2f}
C {lab_pin.sym} 300 90 0 1 {name=l281 lab=T23}
C {lab_pin.sym} 300 150 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 120 0 0 {name=C23 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 90 0 1 {name=l283 lab=T23}
C {lab_pin.sym} 450 150 0 1 {name=l284 lab=VSS}
C {capa.sym} 300 40 0 0 {name=Cw_T24 m=1 value=2f}
C {lab_pin.sym} 300 10 0 1 {name=l285 lab=T24}
C {lab_pin.sym} 300 70 0 1 {name=l286 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 40 0 0 {name=C24 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 10 0 1 {name=l287 lab=T24}
C {lab_pin.sym} 450 70 0 1 {name=l288 lab=VSS}
C {capa.sym} 300 -40 0 0 {name=Cw_T25 m=1 value=2f}
C {lab_pin.sym} 300 -70 0 1 {name=l289 lab=T25}
C {lab_pin.sym} 300 -10 0 1 {name=l290 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -40 0 0 {name=C25 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -70 0 1 {name=l291 lab=T25}
C {lab_pin.sym} 450 -10 0 1 {name=l292 lab=VSS}
C {capa.sym} 300 -120 0 0 {name=Cw_T26 m=1 value=2f}
C {lab_pin.sym} 300 -150 0 1 {name=l293 lab=T26}
C {lab_pin.sym} 300 -90 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -120 0 0 {name=C26 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -150 0 1 {name=l295 lab=T26}
C {lab_pin.sym} 450 -90 0 1 {name=l296 lab=VSS}
C {capa.sym} 300 -200 0 0 {name=Cw_T27 m=1 value=2f}
C {lab_pin.sym} 300 -230 0 1 {name=l297 lab=T27}
C {lab_pin.sym} 300 -170 0 1 {name=l298 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -200 0 0 {name=C27 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -230 0 1 {name=l299 lab=T27}
C {lab_pin.sym} 450 -170 0 1 {name=l300 lab=VSS}
C {capa.sym} 300 -280 0 0 {name=Cw_T28 m=1 value=2f}
C {lab_pin.sym} 300 -310 0 1 {name=l301 lab=T28}
C {lab_pin.sym} 300 -250 0 1 {name=l302 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -280 0 0 {name=C28 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -310 0 1 {name=l303 lab=T28}
C {lab_pin.sym} 450 -250 0 1 {name=l304 lab=VSS}
C {capa.sym} 300 -360 0 0 {name=Cw_T29 m=1 value=2f}
C {lab_pin.sym} 300 -390 0 1 {name=l305 lab=T29}
C {lab_pin.sym} 300 -330 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -360 0 0 {name=C29 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -390 0 1 {name=l307 lab=T29}
C {lab_pin.sym} 450 -330 0 1 {name=l308 lab=VSS}
C {capa.sym} 300 -440 0 0 {name=Cw_T30 m=1 value=2f}
C {lab_pin.sym} 300 -470 0 1 {name=l309 lab=T30}
C {lab_pin.sym} 300 -410 0 1 {name=l310 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -440 0 0 {name=C30 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -470 0 1 {name=l311 lab=T30}
C {lab_pin.sym} 450 -410 0 1 {name=l312 lab=VSS}
C {capa.sym} 300 -520 0 0 {name=Cw_T31 m=1 value=2f}
C {lab_pin.sym} 300 -550 0 1 {name=l313 lab=T31}
C {lab_pin.sym} 300 -490 0 1 {name=l314 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -520 0 0 {name=C31 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -550 0 1 {name=l315 lab=T31}
C {lab_pin.sym} 450 -490 0 1 {name=l316 lab=VSS}
T {Cw_T*: estimated wire load} 260 -640 0 0 0.25 0.25 {}
