# ==============================================================================
# corner_power.tcl : routed sinc3 power at one corner's library
# ==============================================================================

read_db   $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(CORNER_LIBS) {
    read_liberty $library
}
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Activity of the routed netlist in Icarus, a settled window
read_vcd -scope sinc3_activity_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation -report_unannotated

report_parasitic_annotation -report_unannotated
puts "power libraries [get_name [get_libs *]]"
report_power -digits 4
