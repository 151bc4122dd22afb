* ==============================================================================
* integrator2_network.sp : switches and capacitors of the second integrator
* ==============================================================================
* Instanced by integrator2 and by the ota2 bench, and by the ota1 bench as the
* load of x1. Per side: Cs2a = Cs2b = 1 and Ci2 = 4 units of 0.25 pF.

.subckt integrator2_network vdd vss inp inn vrefp vrefn vcm vcmi sum_p sum_n
+ outp outn cmc vbn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
+ top_p top_n

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
xtop1_p   vdd vss top_p  vcmi   p1   p1b   tgate
xtop2_p   vdd vss top_p  sum_p  p2   p2b   tgate
xbota1_p  vdd vss bota_p inp    p1d  p1db  tgate
xdacp_p   vdd vss bota_p vrefp  dp   dpb   tgate
xdacn_p   vdd vss bota_p vrefn  dn   dnb   tgate
xbotb1_p  vdd vss botb_p inp    p1d  p1db  tgate
xbotb2_p  vdd vss botb_p vcm    p2d  p2db  tgate

xcs2a_p   top_p bota_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xcs2b_p   top_p botb_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1

xci2_p1   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xci2_p2   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xci2_p3   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xci2_p4   sum_p outp   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1

* ------------------------------------------------------------------------------
* Negative side, DAC references crossed
* ------------------------------------------------------------------------------
xtop1_n   vdd vss top_n  vcmi   p1   p1b   tgate
xtop2_n   vdd vss top_n  sum_n  p2   p2b   tgate
xbota1_n  vdd vss bota_n inn    p1d  p1db  tgate
xdacp_n   vdd vss bota_n vrefn  dp   dpb   tgate
xdacn_n   vdd vss bota_n vrefp  dn   dnb   tgate
xbotb1_n  vdd vss botb_n inn    p1d  p1db  tgate
xbotb2_n  vdd vss botb_n vcm    p2d  p2db  tgate

xcs2a_n   top_n bota_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xcs2b_n   top_n botb_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1

xci2_n1   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xci2_n2   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xci2_n3   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xci2_n4   sum_n outn   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1

* ------------------------------------------------------------------------------
* Reset: inputs to vcmi, outputs to vcm, cmc to vbn
* ------------------------------------------------------------------------------
* cmc has no DC path, so it starts wherever leakage leaves it. The reset
* puts it at vbn, near its balance point, to avoid 10 to 20 cycles of
* railed outputs.
xrsum_p   vdd vss sum_p  vcmi   rst  rstb  tgate
xrsum_n   vdd vss sum_n  vcmi   rst  rstb  tgate
xrout_p   vdd vss outp   vcm    rst  rstb  tgate
xrout_n   vdd vss outn   vcm    rst  rstb  tgate
xrcmc     vdd vss cmc    vbn    rst  rstb  tgate

.ends integrator2_network
