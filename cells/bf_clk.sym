v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDDD dir=inout}
L 4 -100 -40 -80 -40 {}
T {VDDD} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=CLK_S dir=out}
L 4 80 -20 100 -20 {}
T {CLK_S} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=CLK_E dir=out}
L 4 80 20 100 20 {}
T {CLK_E} 75 14 0 1 0.15 0.15 {}
