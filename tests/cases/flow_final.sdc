###############################################################################
# Created by write_sdc
###############################################################################
current_design dsm_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 3906.2498 [get_ports {clk}]
set_clock_uncertainty 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {y}]
set_input_delay 1000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {y}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {dout}]
set_output_delay 1000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {dout}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_rst}]
set_output_delay 1000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_rst}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_rstb}]
set_output_delay 1000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_rstb}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {valid}]
set_output_delay 1000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {valid}]
set_max_delay\
    -from [get_ports {rst_n}]\
    -to [list [get_pins {dout$_DFF_NN0_/RESET_B}]\
           [get_pins {release_sync[0]$_DFF_PN0_/RESET_B}]\
           [get_pins {release_sync[1]$_DFF_PN0_/RESET_B}]\
           [get_pins {settle_count[0]$_DFFE_PN0P_/RESET_B}]\
           [get_pins {settle_count[1]$_DFFE_PN0P_/RESET_B}]\
           [get_pins {settle_count[2]$_DFFE_PN0P_/RESET_B}]\
           [get_pins {settle_count[3]$_DFFE_PN0P_/RESET_B}]\
           [get_pins {settle_count[4]$_DFFE_PN0P_/RESET_B}]\
           [get_pins {settle_count[5]$_DFFE_PN0P_/RESET_B}]\
           [get_pins {settle_count[6]$_DFFE_PN0P_/RESET_B}]] 10.0000
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0500 [get_ports {dout}]
set_load -pin_load 0.0500 [get_ports {int_rst}]
set_load -pin_load 0.0500 [get_ports {int_rstb}]
set_load -pin_load 0.0500 [get_ports {valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {y}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
