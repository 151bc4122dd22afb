# ==============================================================================
# corner_design.tcl : a routed design read with one corner's Liberty views
# ==============================================================================
# Sourced by the corner scripts; RESULTS_DIR holds the flow's final results
# and CORNER_LIBS the corner's Liberty files.

read_db   $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(CORNER_LIBS) {
    read_liberty $library
}
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
