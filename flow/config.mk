# ==============================================================================
# config.mk : OpenROAD flow settings of dsm_ctrl
# ==============================================================================

export DESIGN_NAME        = dsm_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dsm_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# Each view lies just outside one of the modulator's corners. The ss view
# at 1.60 V is slower than ss_cold (1.71 V, -40 C), and the ff view at
# 1.95 V and 100 C is faster than ff_hot (1.89 V, 125 C).
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5 5 45 45
export PLACE_DENSITY      = 0.5
