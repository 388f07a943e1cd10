v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=inout}
T {inp} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=inout}
T {inn} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pbias dir=inout}
T {pbias} -75 14 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=inout}
T {outp} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=inout}
T {outn} 75 -6 0 1 0.15 0.15 {}
L 4 -40 40 -40 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vdd dir=inout}
T {vdd} -37 26 0 0 0.15 0.15 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 3 26 0 0 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
