* ota1_offset: first OTA offset with injection, integrator1 at zero input
* ==============================================================================
* ota1_offset.sp : input-referred offset of ota1 through its own switches
* ==============================================================================
* At zero input the feedback y follows + - - + in every four cycles, so x1
* steps between -a1, 0 and +a1 FS. Its mean is zero, so the leak of ota1's
* finite gain adds no drift. The offset, charge injection of the switches
* included, then is the only drift of x1, and ota1_offset_post.py divides it
* by the integrator's gain, which the same record gives from the steps.

.param level = 0

.include $ROOT/spice/integrator1_network.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2_network.sp
.include $ROOT/spice/integrator2.sp

* ------------------------------------------------------------------------------
* Sources, clock, feedback and reset
* ------------------------------------------------------------------------------
.include $ROOT/benches/bench_sources.inc

vclk_src  clk_s    0        pulse(0 {vdd} 0 2n 2n {period/2 - 2n} {period})
rclk      clk_s    clk      50

* y changes 20 ns into phase 1, as the comparator output does: high in cycles
* 0 and 1, low in 2 and 3, and so on
vy_src    y_s      0        pulse({vdd} 0 {2*period + 20n} 1n 1n {2*period - 1n} {4*period})
ry        y_s      y        1k

* reset released on the second rising clock edge, as dsm_ctrl releases it
vrst_src  rst      0        pwl(0 {vdd} {period + 1n} {vdd} {period + 3n} 0)
vrstb_src rstb     0        pwl(0 0 {period + 1n} 0 {period + 3n} {vdd})

* ------------------------------------------------------------------------------
* Bias, clocks, first integrator with its next stage's load
* ------------------------------------------------------------------------------
xbias     vdd 0 vbp vbpc vbnc vbn vcmi                         bias
xclk      vdd 0 clk y p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb clkgen
xint1     vdd 0 inp inn vrefp vrefn vcm vcmi x1p x1n
+         p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+         rst rstb vbp vbpc vbnc vbn                           integrator1
xint2     vdd 0 x1p x1n vrefp vrefn vcm vcmi x2p x2n
+         p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+         rst rstb vbp vbpc vbnc vbn                           integrator2

.control
save v(x1p) v(x1n) v(p2) v(y) v(vrefp) v(vrefn)

* reset, 2 cycles to settle and 4 measured, read at the end of each phase 1
tran 1n 31.25u 0 20n

let x1 = v(x1p) - v(x1n)
let vref_diff = v(vrefp) - v(vrefn)
set wr_singlescale
set wr_vecnames
wrdata offset_wave.txt v(p2) v(y) x1 vref_diff
.endc
.end
