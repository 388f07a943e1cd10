v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=clk dir=in}
T {clk} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=in}
T {en} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pd dir=in}
T {pd} -55 4 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=gclk dir=out}
T {gclk} 55 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=clkb dir=out}
T {clkb} 55 -16 0 1 0.15 0.15 {}
L 4 -20 -70 -20 -50 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
T {vdd} -17 -45 0 0 0.15 0.15 {}
L 4 -20 50 -20 70 {}
B 5 -22.5 67.5 -17.5 72.5 {name=vss dir=inout}
T {vss} -17 30 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -85 0 0 0.2 0.2 {}
