v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
L 7 -80 -120 -60 -120 {}
T {vdd} -55 -126 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vss dir=inout}
L 7 -80 -100 -60 -100 {}
T {vss} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=clk dir=in}
L 7 -80 -80 -60 -80 {}
T {clk} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=y dir=in}
L 7 -80 -60 -60 -60 {}
T {y} -55 -66 0 0 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=p1 dir=out}
L 7 60 -120 80 -120 {}
T {p1} 55 -126 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=p1b dir=out}
L 7 60 -100 80 -100 {}
T {p1b} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=p1d dir=out}
L 7 60 -80 80 -80 {}
T {p1d} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=p1db dir=out}
L 7 60 -60 80 -60 {}
T {p1db} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=p2 dir=out}
L 7 60 -40 80 -40 {}
T {p2} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=p2b dir=out}
L 7 60 -20 80 -20 {}
T {p2b} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=p2d dir=out}
L 7 60 0 80 0 {}
T {p2d} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=p2db dir=out}
L 7 60 20 80 20 {}
T {p2db} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=dp dir=out}
L 7 60 40 80 40 {}
T {dp} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=dpb dir=out}
L 7 60 60 80 60 {}
T {dpb} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=dn dir=out}
L 7 60 80 80 80 {}
T {dn} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=dnb dir=out}
L 7 60 100 80 100 {}
T {dnb} 55 94 0 1 0.2 0.2 {}
T {@symname} -50 -155 0 0 0.25 0.25 {}
T {@name} -50 145 0 0 0.25 0.25 {}
