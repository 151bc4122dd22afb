# ==============================================================================
# corner_timing.tcl : a routed design timed at one corner alone
# ==============================================================================

read_db   $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(CORNER_LIBS) {
    read_liberty $library
}
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
