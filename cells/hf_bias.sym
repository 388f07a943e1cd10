v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ibias dir=inout}
T {ibias} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bias_en dir=inout}
T {bias_en} -75 4 0 0 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=pbias dir=inout}
T {pbias} 75 -16 0 1 0.15 0.15 {}
L 4 -40 30 -40 50 {}
B 5 -42.5 47.5 -37.5 52.5 {name=vdd dir=inout}
T {vdd} -37 16 0 0 0.15 0.15 {}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {vss} 3 16 0 0 0.15 0.15 {}
T {@symname} -30 -50 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
