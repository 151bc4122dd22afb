v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -90 50 -90 {}
L 4 50 -90 50 90 {}
L 4 50 90 -50 90 {}
L 4 -50 90 -50 -90 {}
B 5 -72.5 -72.5 -67.5 -67.5 {name=vdd dir=inout}
L 7 -70 -70 -50 -70 {}
T {vdd} -46 -76 0 0 0.2 0.2 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=vss dir=inout}
L 7 -70 -50 -50 -50 {}
T {vss} -46 -56 0 0 0.2 0.2 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=inp dir=in}
L 7 -70 -30 -50 -30 {}
T {inp} -46 -36 0 0 0.2 0.2 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=inn dir=in}
L 7 -70 -10 -50 -10 {}
T {inn} -46 -16 0 0 0.2 0.2 {}
B 5 67.5 -72.5 72.5 -67.5 {name=outp dir=out}
L 7 50 -70 70 -70 {}
T {outp} 46 -76 0 1 0.2 0.2 {}
B 5 67.5 -52.5 72.5 -47.5 {name=outn dir=out}
L 7 50 -50 70 -50 {}
T {outn} 46 -56 0 1 0.2 0.2 {}
B 5 -72.5 7.5 -67.5 12.5 {name=cmc dir=in}
L 7 -70 10 -50 10 {}
T {cmc} -46 4 0 0 0.2 0.2 {}
B 5 -72.5 27.5 -67.5 32.5 {name=vbp dir=in}
L 7 -70 30 -50 30 {}
T {vbp} -46 24 0 0 0.2 0.2 {}
B 5 -72.5 47.5 -67.5 52.5 {name=vbpc dir=in}
L 7 -70 50 -50 50 {}
T {vbpc} -46 44 0 0 0.2 0.2 {}
B 5 -72.5 67.5 -67.5 72.5 {name=vbnc dir=in}
L 7 -70 70 -50 70 {}
T {vbnc} -46 64 0 0 0.2 0.2 {}
T {@symname} -45 -108 0 0 0.25 0.25 {}
T {@name} -45 94 0 0 0.25 0.25 {}
