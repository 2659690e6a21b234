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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=LO dir=inout}
L 4 -100 0 -80 0 {}
T {LO} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=HI dir=inout}
L 4 80 0 100 0 {}
T {HI} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.15 0.15 {}
