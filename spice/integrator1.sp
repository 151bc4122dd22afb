* ==============================================================================
* integrator1.sp : first MDAC-style switched-capacitor integrator
* ==============================================================================
* Cs1 samples the input in phase 1 and is the DAC in phase 2, so the input and
* the feedback share one capacitor. Per side: Cs1 = 4 and Ci1 = 16 units of 0.5 pF.
* The block is drawn, so it holds no estimated wire loads.

.subckt integrator1 vdd vss inp inn vrefp vrefn vcm vcmi outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb vbp vbpc vbnc vbn

* ------------------------------------------------------------------------------
* Amplifier and common-mode feedback
* ------------------------------------------------------------------------------
xota   vdd vss sum_n sum_p outp outn cmc vbp vbpc vbnc        ota1
xcmfb  vdd vss outp outn cmc vcm vbn p1 p1b p2 p2b            cmfb

* ------------------------------------------------------------------------------
* Switches and capacitors
* ------------------------------------------------------------------------------
xnet   vdd vss inp inn vrefp vrefn vcm vcmi sum_p sum_n outp outn cmc vbn
+      p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
+      top_p top_n bot_p bot_n     integrator1_network

.ends integrator1
