v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outp dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=outn dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {outp} -55 -26 0 0 0.15 0.15 {}
T {outn} -55 14 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -55 0 0 0.2 0.2 {}
