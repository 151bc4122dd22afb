* ==============================================================================
* integrator1_network.sp : switches and capacitors of the first integrator
* ==============================================================================
* Instanced by integrator1 and by the ota1 bench, so both see one network.
* Per side: Cs1 = 4 and Ci1 = 16 units of 0.5 pF.

.subckt integrator1_network vdd vss inp inn vrefp vrefn vcm vcmi sum_p sum_n
+ outp outn cmc vbn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
+ top_p top_n bot_p bot_n

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
xtop1_p   vdd vss top_p  vcmi   p1   p1b   tgate
xtop2_p   vdd vss top_p  sum_p  p2   p2b   tgate
xbot1_p   vdd vss bot_p  inp    p1d  p1db  tgate
xdacp_p   vdd vss bot_p  vrefp  dp   dpb   tgate
xdacn_p   vdd vss bot_p  vrefn  dn   dnb   tgate

xcs1_p1   top_p bot_p  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xcs1_p2   top_p bot_p  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xcs1_p3   top_p bot_p  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xcs1_p4   top_p bot_p  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1

xci1_p1   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p2   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p3   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p4   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p5   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p6   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p7   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p8   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p9   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p10  sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p11  sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p12  sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p13  sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p14  sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p15  sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_p16  sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1

* ------------------------------------------------------------------------------
* Negative side, DAC references crossed
* ------------------------------------------------------------------------------
xtop1_n   vdd vss top_n  vcmi   p1   p1b   tgate
xtop2_n   vdd vss top_n  sum_n  p2   p2b   tgate
xbot1_n   vdd vss bot_n  inn    p1d  p1db  tgate
xdacp_n   vdd vss bot_n  vrefn  dp   dpb   tgate
xdacn_n   vdd vss bot_n  vrefp  dn   dnb   tgate

xcs1_n1   top_n bot_n  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xcs1_n2   top_n bot_n  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xcs1_n3   top_n bot_n  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xcs1_n4   top_n bot_n  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1

xci1_n1   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n2   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n3   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n4   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n5   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n6   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n7   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n8   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n9   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n10  sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n11  sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n12  sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n13  sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n14  sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n15  sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1
xci1_n16  sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1

* ------------------------------------------------------------------------------
* Reset: inputs to vcmi, outputs to vcm, cmc to vbn
* ------------------------------------------------------------------------------
* cmc has no DC path, so it starts wherever leakage leaves it. The reset
* puts it at vbn, which is near its balance point but not on it (ota1's cmc
* settles 21 to 37 mV below vbn over the corners), to avoid 10 to 20 cycles
* of railed outputs.
xrsum_p   vdd vss sum_p  vcmi   rst  rstb  tgate
xrsum_n   vdd vss sum_n  vcmi   rst  rstb  tgate
xrout_p   vdd vss outp   vcm    rst  rstb  tgate
xrout_n   vdd vss outn   vcm    rst  rstb  tgate
xrcmc     vdd vss cmc    vbn    rst  rstb  tgate

.ends integrator1_network
