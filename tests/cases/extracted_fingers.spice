* A small extraction with fingers, written for the finger merger
.subckt pair vdd vss inp outp tail
X0 outp inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=2 l=1
X1 tail inp outp tail sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 outp inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 outp inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=1
X5 outp vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 outp vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 tail vss vss sky130_fd_pr__res_high_po_0p35 l=30
X9 vss vss vss sky130_fd_pr__res_high_po_0p35 l=30
Cw0 outp vss 1e-15
Cw1 vss outp 2e-15
Cw2 inp tail 3e-15
.ends pair
