v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vdd dir=inout}
L 7 -60 -30 -40 -30 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vss dir=inout}
L 7 -60 -10 -40 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=a dir=inout}
L 7 -60 10 -40 10 {}
B 5 57.5 7.5 62.5 12.5 {name=b dir=inout}
L 7 40 10 60 10 {}
B 5 -62.5 27.5 -57.5 32.5 {name=en dir=in}
L 7 -60 30 -40 30 {}
B 5 57.5 27.5 62.5 32.5 {name=enb dir=in}
L 7 40 30 60 30 {}
T {@symname} -30 -55 0 0 0.25 0.25 {}
T {@name} -30 45 0 0 0.25 0.25 {}
