v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=set dir=in}
T {set} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=reset dir=in}
T {reset} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pd dir=in}
T {pd} -55 -26 0 0 0.15 0.15 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=s dir=out}
T {s} 55 -66 0 1 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=sb dir=out}
T {sb} 55 -46 0 1 0.15 0.15 {}
L 4 -20 80 -20 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
T {vdd} -30 66 0 0 0.15 0.15 {}
L 4 20 80 20 100 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
T {vss} 10 66 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -95 0 0 0.2 0.2 {}
