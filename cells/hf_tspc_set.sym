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
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
T {clk} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=in}
T {d} -55 -6 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
T {q} 55 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=qb dir=out}
T {qb} 55 -6 0 1 0.15 0.15 {}
L 4 -20 40 -20 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=set dir=in}
T {set} -17 20 0 0 0.15 0.15 {}
L 4 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
T {vdd} -17 -35 0 0 0.15 0.15 {}
L 4 20 40 20 60 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {vss} 23 20 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
