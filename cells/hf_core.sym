v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 -60 200 60 200 {}
L 4 -60 -200 -60 200 {}
L 4 60 -200 60 200 {}
L 4 60 -180 80 -180 {}
B 5 77.5 -182.5 82.5 -177.5 {name=sw dir=inout}
T {sw} 55 -186 0 1 0.15 0.15 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=e1 dir=in}
T {e1} -55 -186 0 0 0.15 0.15 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=e2 dir=in}
T {e2} -55 -166 0 0 0.15 0.15 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=e3 dir=in}
T {e3} -55 -146 0 0 0.15 0.15 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=s1 dir=in}
T {s1} -55 -126 0 0 0.15 0.15 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=s2 dir=in}
T {s2} -55 -106 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=s3 dir=in}
T {s3} -55 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sb1 dir=in}
T {sb1} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sb2 dir=in}
T {sb2} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sb3 dir=in}
T {sb3} -55 -26 0 0 0.15 0.15 {}
L 4 60 -160 80 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=bb1 dir=inout}
T {bb1} 55 -166 0 1 0.15 0.15 {}
L 4 60 -140 80 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=bb2 dir=inout}
T {bb2} 55 -146 0 1 0.15 0.15 {}
L 4 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=bb3 dir=inout}
T {bb3} 55 -126 0 1 0.15 0.15 {}
L 4 60 -100 80 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=bb4 dir=inout}
T {bb4} 55 -106 0 1 0.15 0.15 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=bb5 dir=inout}
T {bb5} 55 -86 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=bb6 dir=inout}
T {bb6} 55 -66 0 1 0.15 0.15 {}
L 4 -20 200 -20 220 {}
B 5 -22.5 217.5 -17.5 222.5 {name=vdd dir=inout}
T {vdd} -30 186 0 0 0.15 0.15 {}
L 4 20 200 20 220 {}
B 5 17.5 217.5 22.5 222.5 {name=vss dir=inout}
T {vss} 10 186 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 0 -215 0 0 0.2 0.2 {}
