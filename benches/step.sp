* step: first integrator, largest step at the slow corner
* ==============================================================================
* step.sp : integrator1 slew and residual for u = -0.707 FS with y = +1
* ==============================================================================
* The DAC select y is tied high, so the first cycle after reset samples
* u = -0.707 FS and subtracts +1 FS, the largest step the loop can make.
* The same step is taken again in cycle 8, from x1 = -0.43 FS. In the first
* cycles after reset ota1's outputs sit up to 0.5 V below vcm while its
* common-mode feedback settles, so the first step does not show the
* integrator in normal operation. Cycles 2 to 7 sample u = +1 FS, which
* holds x1, and the common mode comes to within 70 mV of vcm. x2 runs into
* its limit meanwhile, which does not load x1 in phase 2.

.param level   = -0.707
.param idle    = {(1 - level) * vref / 2}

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

* u = +1 FS in cycles 2 to 7, set in phase 1 before the input is sampled
vidle_p   inp_int  inp      pwl(0 0 {2.2*period} 0 {2.2*period + 2n} {idle}
+                               {8.2*period} {idle} {8.2*period + 2n} 0)
vidle_n   inn_int  inn      pwl(0 0 {2.2*period} 0 {2.2*period + 2n} {-idle}
+                               {8.2*period} {-idle} {8.2*period + 2n} 0)

* ------------------------------------------------------------------------------
* Bias, clocks with y tied high, first integrator with its next stage's load
* ------------------------------------------------------------------------------
xbias     vdd 0 vbp vbpc vbnc vbn vcmi                         bias
xclk      vdd 0 clk vdd p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb clkgen
xint1     vdd 0 inp_int inn_int vrefp vrefn vcm vcmi x1p x1n
+         p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+         rst rstb vbp vbpc vbnc vbn                           integrator1
xint2     vdd 0 x1p x1n vrefp vrefn vcm vcmi x2p x2n
+         p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+         rst rstb vbp vbpc vbnc vbn                           integrator2

.control
save v(x1p) v(x1n) v(x2p) v(x2n) v(xint1.sum_p) v(xint1.sum_n) v(p2) v(vcm)
tran 1n 35.26u 0 2n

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

* output common mode against vcm when each step starts
let x1_cm = (v(x1p) + v(x1n)) / 2 - v(vcm)
meas tran reset_cm find x1_cm at=p2_rise
let reset_cm_mv = reset_cm * 1e3

* the step of cycle 8, with the common mode settled
meas tran p2_rise_steady when v(p2)=0.9 rise=9
meas tran p2_fall_steady when v(p2)=0.9 fall=last
meas tran steady_cm find x1_cm at=p2_rise_steady
let steady_cm_mv = steady_cm * 1e3
meas tran x1_steady_start find x1 at=p2_rise_steady
meas tran x1_steady_end find x1 at=p2_fall_steady
let steady_step_fs = (x1_steady_end - x1_steady_start) / 0.9
let steady_x1_fs = x1_steady_end / 0.9

* Read 5 ns before p2 falls through 0.9 V, because the switches' turn-off
* has already moved the summing nodes by up to 0.15 mV (ff_hot) there.
let steady_read = p2_fall_steady - 5n
meas tran steady_residual find summing at=$&steady_read
let steady_residual_mv = steady_residual * 1e3

* waveforms for the slopes, read by step_post.py
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(p2) x1 x2

echo "slew_us = $&slew_us"
echo "step_fs = $&step_fs"
echo "residual_mv = $&residual_mv"
echo "step2_fs = $&step2_fs"
echo "reset_cm_mv = $&reset_cm_mv"
echo "steady_cm_mv = $&steady_cm_mv"
echo "steady_step_fs = $&steady_step_fs"
echo "steady_x1_fs = $&steady_x1_fs"
echo "steady_residual_mv = $&steady_residual_mv"
.endc
.end
