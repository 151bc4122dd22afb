* ota1's devices in two fingers each, as Magic writes them, and the same
* devices flattened into an integrator with their fingers merged, for the
* branch reader. Sizes follow ota1; fingers come in either orientation.
.subckt ota1 vdd vss inp inn outp outn cmc vbp vbpc vbnc
X0 vss cmc fp vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=10
X1 fp cmc vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=10
X2 fn cmc vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=10
X3 vss cmc fn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=10
X4 fp vbnc outp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 outp vbnc fp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X6 outn vbnc fn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X7 fn vbnc outn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X8 fn inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X9 tail inp fn tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X10 fp inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X11 tail inn fp tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X12 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=2
X13 tail vbpc t1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X14 t1 vbpc tail vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X15 t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X16 vdd vbp t1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X17 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=6
X18 vdd vbp sp vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=6
X19 sn vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=6
X20 vdd vbp sn vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=6
X21 sp vbpc outp vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X22 outp vbpc sp vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X23 outn vbpc sn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X24 sn vbpc outn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 outp vss 1.2e-14
C1 fp cmc 1.6e-14
.ends ota1

.subckt integrator1 vdd vss inp inn outp outn cmc vbp vbpc vbnc vbn
XM0 vss cmc xota_fn vss sky130_fd_pr__nfet_01v8 ad=1.044 pd=7.548 as=1.044 ps=7.548 w=6 l=10 mult=10 m=10
XM1 vss cmc xota_fp vss sky130_fd_pr__nfet_01v8 ad=1.044 pd=7.548 as=1.044 ps=7.548 w=6 l=10 mult=10 m=10
XM2 outn vbnc xota_fn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2 mult=5 m=5
XM3 outp vbnc xota_fp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2 mult=5 m=5
XM4 xota_fn sum_n xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2 mult=8 m=8
XM5 xota_fp sum_p xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2 mult=8 m=8
XM6 xota_t1 vbpc xota_tail vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.348 ps=2.748 w=2 l=1 mult=10 m=10
XM7 vdd vbp xota_t1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.348 ps=2.748 w=2 l=2 mult=10 m=10
XM8 vdd vbp xota_sn vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=2.088 ps=14.748 w=12 l=6 mult=5 m=5
XM9 vdd vbp xota_sp vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=2.088 ps=14.748 w=12 l=6 mult=5 m=5
XM10 outn vbpc xota_sn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=5 m=5
XM11 outp vbpc xota_sp vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=5 m=5
XM12 outp rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
XM13 cmc rst vbn vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
XC0 outp sum_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=16 m=16
Cw0 cmc xota_fp 1.6e-14
.ends integrator1
