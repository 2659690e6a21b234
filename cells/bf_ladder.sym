v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 640 80 640 {}
L 4 -80 -20 -80 640 {}
L 4 80 -20 80 640 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 645 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREFP dir=in}
L 4 -100 0 -80 0 {}
T {VREFP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREFN dir=in}
L 4 -100 20 -80 20 {}
T {VREFN} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=T1 dir=out}
L 4 80 0 100 0 {}
T {T1} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=T2 dir=out}
L 4 80 20 100 20 {}
T {T2} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=T3 dir=out}
L 4 80 40 100 40 {}
T {T3} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=T4 dir=out}
L 4 80 60 100 60 {}
T {T4} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=T5 dir=out}
L 4 80 80 100 80 {}
T {T5} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=T6 dir=out}
L 4 80 100 100 100 {}
T {T6} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=T7 dir=out}
L 4 80 120 100 120 {}
T {T7} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=T8 dir=out}
L 4 80 140 100 140 {}
T {T8} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=T9 dir=out}
L 4 80 160 100 160 {}
T {T9} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=T10 dir=out}
L 4 80 180 100 180 {}
T {T10} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=T11 dir=out}
L 4 80 200 100 200 {}
T {T11} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=T12 dir=out}
L 4 80 220 100 220 {}
T {T12} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=T13 dir=out}
L 4 80 240 100 240 {}
T {T13} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=T14 dir=out}
L 4 80 260 100 260 {}
T {T14} 75 254 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=T15 dir=out}
L 4 80 280 100 280 {}
T {T15} 75 274 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=T16 dir=out}
L 4 80 300 100 300 {}
T {T16} 75 294 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=T17 dir=out}
L 4 80 320 100 320 {}
T {T17} 75 314 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=T18 dir=out}
L 4 80 340 100 340 {}
T {T18} 75 334 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=T19 dir=out}
L 4 80 360 100 360 {}
T {T19} 75 354 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=T20 dir=out}
L 4 80 380 100 380 {}
T {T20} 75 374 0 1 0.15 0.15 {}
B 5 97.5 397.5 102.5 402.5 {name=T21 dir=out}
L 4 80 400 100 400 {}
T {T21} 75 394 0 1 0.15 0.15 {}
B 5 97.5 417.5 102.5 422.5 {name=T22 dir=out}
L 4 80 420 100 420 {}
T {T22} 75 414 0 1 0.15 0.15 {}
B 5 97.5 437.5 102.5 442.5 {name=T23 dir=out}
L 4 80 440 100 440 {}
T {T23} 75 434 0 1 0.15 0.15 {}
B 5 97.5 457.5 102.5 462.5 {name=T24 dir=out}
L 4 80 460 100 460 {}
T {T24} 75 454 0 1 0.15 0.15 {}
B 5 97.5 477.5 102.5 482.5 {name=T25 dir=out}
L 4 80 480 100 480 {}
T {T25} 75 474 0 1 0.15 0.15 {}
B 5 97.5 497.5 102.5 502.5 {name=T26 dir=out}
L 4 80 500 100 500 {}
T {T26} 75 494 0 1 0.15 0.15 {}
B 5 97.5 517.5 102.5 522.5 {name=T27 dir=out}
L 4 80 520 100 520 {}
T {T27} 75 514 0 1 0.15 0.15 {}
B 5 97.5 537.5 102.5 542.5 {name=T28 dir=out}
L 4 80 540 100 540 {}
T {T28} 75 534 0 1 0.15 0.15 {}
B 5 97.5 557.5 102.5 562.5 {name=T29 dir=out}
L 4 80 560 100 560 {}
T {T29} 75 554 0 1 0.15 0.15 {}
B 5 97.5 577.5 102.5 582.5 {name=T30 dir=out}
L 4 80 580 100 580 {}
T {T30} 75 574 0 1 0.15 0.15 {}
B 5 97.5 597.5 102.5 602.5 {name=T31 dir=out}
L 4 80 600 100 600 {}
T {T31} 75 594 0 1 0.15 0.15 {}
B 5 97.5 617.5 102.5 622.5 {name=VSS dir=inout}
L 4 80 620 100 620 {}
T {VSS} 75 614 0 1 0.15 0.15 {}
