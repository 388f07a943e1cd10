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
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vdd_clk dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vdd} -55 -6 0 0 0.15 0.15 {}
T {vdd_clk} 20 -6 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {@symname} -30 -25 0 0 0.2 0.2 {}
T {@name} 0 -55 0 0 0.2 0.2 {}
