* ==============================================================================
* integrator2.sp : second switched-capacitor integrator, half-step DAC
* ==============================================================================
* Both halves of Cs2 sample x1. In phase 2 Cs2a goes to a reference and Cs2b to
* vcm, which halves the DAC step. Per side: Cs2a = Cs2b = 1 and Ci2 = 4 units of
* 0.25 pF. Capacitors named cw* are estimated wire loads.

.subckt integrator2 vdd vss inp inn vrefp vrefn vcm vcmi outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb vbp vbpc vbnc vbn

* ------------------------------------------------------------------------------
* Amplifier and common-mode feedback
* ------------------------------------------------------------------------------
xota   vdd vss sum_n sum_p outp outn cmc vbp vbpc vbnc        ota2
xcmfb  vdd vss outp outn cmc vcm vbn p1 p1b p2 p2b            cmfb

* ------------------------------------------------------------------------------
* Switches and capacitors
* ------------------------------------------------------------------------------
xnet   vdd vss inp inn vrefp vrefn vcm vcmi sum_p sum_n outp outn cmc vbn
+      p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
+      top_p top_n                 integrator2_network

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwsum_p   sum_p  vss  30f
cwsum_n   sum_n  vss  30f
cwtop_p   top_p  vss  20f
cwtop_n   top_n  vss  20f
cwout_p   outp   vss  50f
cwout_n   outn   vss  50f
cwcmc     cmc    vss  20f

.ends integrator2
