# ==============================================================================
# corner_power.tcl : routed sinc3 power at one corner's library
# ==============================================================================

source [file join [file dirname [info script]] ../corner_design.tcl]

# Activity of the routed netlist in Icarus, a settled window
read_vcd -scope sinc3_activity_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation -report_unannotated

report_parasitic_annotation -report_unannotated
puts "power libraries [get_name [get_libs *]]"
report_power -digits 4
