* A small extraction of an integrator around an amplifier, for the load reader
.subckt amp vdd vss inp inn outp outn
X0 outp inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 inn vss 1e-14
Cw1 inp fn 4e-15
Cw2 outp outn 5e-15
.ends

.subckt integrator vdd vss sum_p sum_n outp outn
X0 xamp_fn sum_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 sum_p vss 4e-14
Cw1 sum_n xamp_fn 4e-15
Cw2 outp sum_p 3e-13
Cw3 outp sum_p
+ 8e-14
Cw4 outp outn 5e-15
Cw5 sum_n vss 2e-14
Cw6 top_p vss 7e-15
Cw7 outp vss 1.1e-13
Cw9 outn vss 1.2e-13
.ends
