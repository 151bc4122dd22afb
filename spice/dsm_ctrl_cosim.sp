* ==============================================================================
* dsm_ctrl_cosim.sp : dsm_ctrl from its RTL, kit buffers at its ports
* ==============================================================================
* The RTL runs event-driven in Icarus through d_cosim. Every port passes a
* kit buffer, so the analog nets see a transistor load or driver and never a
* bridge. The bridges switch at half the supply and drive the buffers from
* the supply's own rails. The Makefile writes the project's path in place of
* $ROOT (build/rtl/dsm_ctrl_cosim.spice), since ngspice reads no variable in
* a model's strings. The bridges start low, so int_rst rises 0.05 ns into
* the run, where the reset lasts microseconds.

.subckt dsm_ctrl vdd vss clk rst_n y dout valid int_rst int_rstb

* input buffers, one kit load a net in place of the flip-flops' pins
xin_clk    clk        vss vss vdd vdd  clk_a      sky130_fd_sc_hd__buf_1
xin_rst    rst_n      vss vss vdd vdd  rst_n_a    sky130_fd_sc_hd__buf_1
xin_y      y          vss vss vdd vdd  y_a        sky130_fd_sc_hd__buf_1

* bridges and the RTL, each vector from its top bit down
aadc       [y_a rst_n_a clk_a]                  [y_d rst_n_d clk_d]                          to_logic
actl       [y_d rst_n_d clk_d]                  [int_rstb_d int_rst_d valid_d dout_d]        rtl
adac       [int_rstb_d int_rst_d valid_d dout_d] [int_rstb_a int_rst_a valid_a dout_a]        to_analog

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11
.model rtl        d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_ctrl_cosim.vvp"] delay=1e-11
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-10 t_fall=1e-10

* output buffers, the drive of the flip-flops' Q pins
xout_dout  dout_a     vss vss vdd vdd  dout       sky130_fd_sc_hd__buf_1
xout_valid valid_a    vss vss vdd vdd  valid      sky130_fd_sc_hd__buf_1
xout_rst   int_rst_a  vss vss vdd vdd  int_rst    sky130_fd_sc_hd__buf_1
xout_rstb  int_rstb_a vss vss vdd vdd  int_rstb   sky130_fd_sc_hd__buf_1

.ends dsm_ctrl

* ngspice sets trtol to 1 wherever an XSPICE device is present, which more
* than doubled the timepoints of a whole-circuit run; this keeps the 7 that
* the decks with the kit cells run at
.option xtrtol=7
