v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
L 7 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 7 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbp dir=out}
L 7 60 -40 80 -40 {}
T {vbp} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vbpc dir=out}
L 7 60 -20 80 -20 {}
T {vbpc} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbnc dir=out}
L 7 60 0 80 0 {}
T {vbnc} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=out}
L 7 60 20 80 20 {}
T {vbn} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vcmi dir=out}
L 7 60 40 80 40 {}
T {vcmi} 55 34 0 1 0.2 0.2 {}
T {@symname} -50 -95 0 0 0.25 0.25 {}
T {@name} -50 85 0 0 0.25 0.25 {}
