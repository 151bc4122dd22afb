* step: first integrator, largest step at the slow corner
* ==============================================================================
* step.sp : integrator1 slew and residual for u = -0.707 FS with y = +1
* ==============================================================================
* The DAC select y is tied high, so the first cycle after reset samples
* u = -0.707 FS and subtracts +1 FS, the largest step the loop can make.

.param level   = -0.707

.include $ROOT/spice/integrator1_network.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2_network.sp
.include $ROOT/spice/integrator2.sp

* ------------------------------------------------------------------------------
* Sources, clock and reset
* ------------------------------------------------------------------------------
.include $ROOT/benches/bench_sources.inc

vclk_src  clk_s    0        pulse(0 {vdd} 0 2n 2n {period/2 - 2n} {period})
rclk      clk_s    clk      50
* reset released on the second rising clock edge, as dsm_ctrl releases it
vrst_src  rst      0        pwl(0 {vdd} {period + 1n} {vdd} {period + 3n} 0)
vrstb_src rstb     0        pwl(0 0 {period + 1n} 0 {period + 3n} {vdd})

* ------------------------------------------------------------------------------
* Bias, clocks with y tied high, first integrator with its next stage's load
* ------------------------------------------------------------------------------
xbias     vdd 0 vbp vbpc vbnc vbn vcmi                         bias
xclk      vdd 0 clk vdd p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb clkgen
xint1     vdd 0 inp inn vrefp vrefn vcm vcmi x1p x1n
+         p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+         rst rstb vbp vbpc vbnc vbn                           integrator1
xint2     vdd 0 x1p x1n vrefp vrefn vcm vcmi x2p x2n
+         p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+         rst rstb vbp vbpc vbnc vbn                           integrator2

.control
save v(x1p) v(x1n) v(x2p) v(x2n) v(xint1.sum_p) v(xint1.sum_n) v(p2)
tran 1n 11.72u 0 2n

* x1 steps by a1 (u - 1) = -0.427 FS in the phase 2 of the second cycle
meas tran p2_rise when v(p2)=0.9 rise=2
meas tran p2_fall when v(p2)=0.9 fall=1 td=6u
let x1 = v(x1p) - v(x1n)
meas tran x1_start find x1 at=p2_rise
meas tran x1_end find x1 at=p2_fall
let x1_target = x1_start + 0.9*(x1_end - x1_start)
meas tran t_90 when x1=$&x1_target cross=last from=p2_rise to=p2_fall
let slew_us = (t_90 - p2_rise) * 1e6
let step_fs = (x1_end - x1_start) / 0.9
let summing = v(xint1.sum_p) - v(xint1.sum_n)
meas tran residual find summing at=p2_fall
let residual_mv = residual * 1e3

let x2 = v(x2p) - v(x2n)
meas tran x2_start find x2 at=p2_rise
meas tran x2_end find x2 at=p2_fall
let step2_fs = (x2_end - x2_start) / 0.9

* waveforms for the slopes, read by step_post.py
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(p2) x1 x2

echo "slew_us = $&slew_us"
echo "step_fs = $&step_fs"
echo "residual_mv = $&residual_mv"
echo "step2_fs = $&step2_fs"
.endc
.end
