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
L 4 -80 20 -60 20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 60 -20 80 {}
L 4 20 -80 20 -60 {}
L 4 20 60 20 80 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=rst_n dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {clk} -55 14 0 0 0.15 0.15 {}
T {d} -55 -26 0 0 0.15 0.15 {}
T {en} -55 -6 0 0 0.15 0.15 {}
T {q} 25 -26 0 0 0.15 0.15 {}
T {qb} 25 14 0 0 0.15 0.15 {}
T {rst_n} -17 40 0 0 0.15 0.15 {}
T {vdd} 23 -55 0 0 0.15 0.15 {}
T {vss} 23 40 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -95 0 0 0.2 0.2 {}
