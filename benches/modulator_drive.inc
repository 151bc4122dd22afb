* ==============================================================================
* modulator_drive.inc : bench sources and the modulator under test
* ==============================================================================
* The caller sets .param level, the differential input in FS.

.include $ROOT/spice/integrator1_network.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2_network.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/amploop_dsm.sp
.include $ROOT/build/rtl/dsm_ctrl.spice

* ------------------------------------------------------------------------------
* Solver
* ------------------------------------------------------------------------------
* KLU takes a third off each step of this circuit. rshunt=1e12 (1 pS from
* every node to ground) keeps ngspice from moving a kit flip-flop's latch to
* its other state in one timepoint, which long records showed at the default
* tolerances (design failures, section 2.11). Device bypass is left off:
* with bypass=1 the flip-flops of the settling count dropped to zero in one
* timepoint ahead of a clock edge (design failures, section 2.16).
.option klu rshunt=1e12

* ------------------------------------------------------------------------------
* Sources, clock and reset
* ------------------------------------------------------------------------------
.include $ROOT/benches/bench_sources.inc

* A linear 2 ns edge with a corner every 0.2 ns. Each corner forces a
* timepoint while the kit flip-flops switch; with the usual few steps across
* an edge a master and its slave latch were solved as if both were open, and
* a flip-flop took the wrong state now and then.
vclk_src  clk_s    0        pwl(0 0
+         0.4n                   {0.2*vdd}
+         0.6n                   {0.3*vdd}
+         0.8n                   {0.4*vdd}
+         1.0n                   {0.5*vdd}
+         1.2n                   {0.6*vdd}
+         1.4n                   {0.7*vdd}
+         1.6n                   {0.8*vdd}
+         1.8n                   {0.9*vdd}
+         2.0n                   {vdd}
+         2.2n                   {vdd}
+         2.4n                   {vdd}
+         {period/2}             {vdd}
+         {period/2 + 0.4n}      {0.8*vdd}
+         {period/2 + 0.6n}      {0.7*vdd}
+         {period/2 + 0.8n}      {0.6*vdd}
+         {period/2 + 1.0n}      {0.5*vdd}
+         {period/2 + 1.2n}      {0.4*vdd}
+         {period/2 + 1.4n}      {0.3*vdd}
+         {period/2 + 1.6n}      {0.2*vdd}
+         {period/2 + 1.8n}      {0.1*vdd}
+         {period/2 + 2.0n}      0
+         {period/2 + 2.2n}      0
+         {period/2 + 2.4n}      0
+         {period}               0) r=0
rclk      clk_s    clk      50

* released a quarter cycle after the fourth rising edge, clear of the clock edge
vrst_src  rst_s    0        pwl(0 0 {4.25*period} 0 {4.25*period + 2n} {vdd})
rrst      rst_s    rst_n    50

* ------------------------------------------------------------------------------
* Modulator
* ------------------------------------------------------------------------------
xdut      vdd 0 inp inn vrefp vrefn vcm clk rst_n dout valid  amploop_dsm
cwdout    dout     0        20f
cwvalid   valid    0        20f
