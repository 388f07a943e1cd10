v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sw dir=inout}
T {sw} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=phb1 dir=inout}
T {phb1} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=phb2 dir=inout}
T {phb2} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=phb3 dir=inout}
T {phb3} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=phb4 dir=inout}
T {phb4} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=phb5 dir=inout}
T {phb5} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=phb6 dir=inout}
T {phb6} -75 54 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=bb1 dir=inout}
T {bb1} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=bb2 dir=inout}
T {bb2} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=bb3 dir=inout}
T {bb3} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=bb4 dir=inout}
T {bb4} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=bb5 dir=inout}
T {bb5} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=bb6 dir=inout}
T {bb6} 75 34 0 1 0.15 0.15 {}
L 4 -40 80 -40 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vdd dir=inout}
T {vdd} -37 66 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 3 66 0 0 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 105 0 0 0.2 0.2 {}
