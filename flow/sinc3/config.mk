# ==============================================================================
# config.mk : OpenROAD flow settings of the sinc3 decimator
# ==============================================================================

export DESIGN_NAME        = sinc3
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(WORK_HOME)/synth/sinc3.v
export SDC_FILE           = $(PROJECT_ROOT)/flow/sinc3/constraint.sdc

# Synthesised netlist
# The flow bench synthesises this tree's rtl/sinc3.sv with flow/sinc3/synth.ys
# into the flow's work folder, as the sinc3 logic bench does for its gate run.
# No transistor run simulates this netlist, so the flow repairs slew,
# capacitance and hold with its buffers and sizes, and the bench proves the
# routed netlist equivalent to the synthesised one. Tie cells are not split
# and the clock tree gets no dummy load, since either leaves a driver pin
# without parasitics.
export SYNTH_NETLIST_FILES     = $(WORK_HOME)/synth/sinc3.v
export SKIP_REPAIR_TIE_FANOUT  = 1
export CTS_ARGS                = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
export HOLD_SLACK_MARGIN       = 0.1
export GPL_TIMING_DRIVEN       = 0

# Timing corners
# The same views as dsm_ctrl's flow: ss at 1.60 V and -40 C lies below
# ss_cold, ff at 1.95 V and 100 C above ff_hot in speed.
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55
