# ==============================================================================
# corner_timing.tcl : a routed design timed at one corner alone
# ==============================================================================

source [file join [file dirname [info script]] corner_design.tcl]

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
