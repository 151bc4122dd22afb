# ==============================================================================
# config.mk : OpenROAD flow settings of dsm_ctrl
# ==============================================================================

export DESIGN_NAME        = dsm_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/build/rtl/dsm_ctrl.v
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# Simulated netlist
# The flow places the netlist of flow/synth.ys that the whole-circuit runs
# simulate, with no synthesis of its own, and changes no cell of it: no port
# buffers, tie repair, resizing or timing repair, and no dummy clock load.
# The clock tree is the only addition.
export SYNTH_NETLIST_FILES     = $(PROJECT_ROOT)/build/rtl/dsm_ctrl.v
export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export CTS_ARGS                = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Timing corners
# Each view lies just outside one of the modulator's corners. The ss view
# at 1.60 V is slower than ss_cold (1.71 V, -40 C), and the ff view at
# 1.95 V and 100 C is faster than ff_hot (1.89 V, 125 C).
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5 5 45 45
export PLACE_DENSITY      = 0.5
