v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=drain_p dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=drain_n dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {drain_p} -55 -26 0 0 0.15 0.15 {}
T {drain_n} -55 14 0 0 0.15 0.15 {}
T {outp} 25 -26 0 0 0.15 0.15 {}
T {outn} 25 14 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
