# ==============================================================================
# constraint.sdc : sinc3 decimator timing constraints, 256 kHz clock
# ==============================================================================

current_design sinc3

# Clock
create_clock -name clk -period 3906.25 -waveform {0 1953.125} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n dout valid ratio[*]}]
set_load 0.05 [all_outputs]

# dout and valid leave dsm_ctrl's falling-edge registers half a cycle before
# the rising edge that samples them. dsm_ctrl's output budget, 1000 ns before
# the rising edge, has them settled 953.125 ns after the falling edge.
set_input_delay  -clock clk -clock_fall -max 953.125 [get_ports {dout valid}]
set_input_delay  -clock clk -clock_fall -min 0       [get_ports {dout valid}]

# ratio comes from a register of clk's domain and may change right at the
# ideal edge, so the flow's hold repair delays it past this clock tree.
set_input_delay  -clock clk -max 1000 [get_ports {ratio[*]}]
set_input_delay  -clock clk -min 0    [get_ports {ratio[*]}]

# The outputs leave 500 ns to the next stage. valid's path through the gate
# of word_valid keeps the other 500 ns of the 1000 ns after dsm_ctrl's budget.
set_output_delay -clock clk -max 500 [all_outputs]
set_output_delay -clock clk -min 0   [all_outputs]

# rst_n is asynchronous and is left untimed. valid falls with it and stays
# low for 64 cycles after its release, so every register that rst_n reaches
# is cleared through valid while rst_n settles.
set_false_path -from [get_ports rst_n]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
