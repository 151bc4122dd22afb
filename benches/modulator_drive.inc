* ==============================================================================
* modulator_drive.inc : bench sources and the modulator under test
* ==============================================================================
* The caller sets .param level, the differential input in FS, and .param
* long_record, 1 for the long record on the kit cells and 0 otherwise, and includes
* dsm_ctrl from its kit cells (build/rtl/dsm_ctrl.spice) or from its RTL
* (build/rtl/dsm_ctrl_cosim.spice).

.include $ROOT/spice/integrator1_network.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2_network.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/amploop_dsm.sp

* ------------------------------------------------------------------------------
* Solver
* ------------------------------------------------------------------------------
* KLU takes a third off each step of this circuit. rshunt=1e12 (1 pS from
* every node to ground) keeps ngspice from moving a kit flip-flop's latch to
* its other state in one timepoint, which long records showed at the default
* tolerances (design failures, section 2.11). Device bypass is left off:
* with bypass=1 the flip-flops of the settling count dropped to zero in one
* timepoint ahead of a clock edge (design failures, section 2.16).
* The long record runs at reltol=3e-4, since at the default 1e-3 the
* flip-flops were still mis-solved past about 1100 cycles (design failures,
* section 2.11). The shorter decks keep the default.
.option klu rshunt=1e12 reltol={long_record ? 3e-4 : 1e-3}

* ------------------------------------------------------------------------------
* Sources, clock and reset
* ------------------------------------------------------------------------------
.include $ROOT/benches/bench_sources.inc

* A linear 2 ns edge with a corner every 0.2 ns, made of ten sources of a
* tenth of the supply in series. Each corner forces a timepoint while the kit
* flip-flops switch; with the usual few steps across an edge a master and its
* slave latch were solved as if both were open. A single pwl source repeated
* with r=0 left its corners out of some periods, and the settling count then
* lost counts (design failures, section 2.16); pulse sources keep them in
* every period.
vclk0     clk_s    clk_s1   pulse(0 {vdd/10} 0.0n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk1     clk_s1   clk_s2   pulse(0 {vdd/10} 0.2n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk2     clk_s2   clk_s3   pulse(0 {vdd/10} 0.4n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk3     clk_s3   clk_s4   pulse(0 {vdd/10} 0.6n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk4     clk_s4   clk_s5   pulse(0 {vdd/10} 0.8n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk5     clk_s5   clk_s6   pulse(0 {vdd/10} 1.0n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk6     clk_s6   clk_s7   pulse(0 {vdd/10} 1.2n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk7     clk_s7   clk_s8   pulse(0 {vdd/10} 1.4n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk8     clk_s8   clk_s9   pulse(0 {vdd/10} 1.6n 0.2n 0.2n {period/2 - 0.2n} {period})
vclk9     clk_s9   0        pulse(0 {vdd/10} 1.8n 0.2n 0.2n {period/2 - 0.2n} {period})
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
