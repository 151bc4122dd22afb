# ==============================================================================
# constraint.sdc : dsm_ctrl timing constraints, 256 kHz clock
# ==============================================================================

current_design dsm_ctrl

# Clock
create_clock -name clk -period 3906.25 -waveform {0 1953.125} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n y}]
set_load 0.05 [all_outputs]

# The comparator latch sets y during the first half cycle and holds it until
# the next rising edge, so dout samples it settled on the falling edge.
set_input_delay  -clock clk -max 1000 [get_ports y]
set_input_delay  -clock clk -min 0    [get_ports y]
set_output_delay -clock clk -max 1000 [all_outputs]
set_output_delay -clock clk -min 0    [all_outputs]

# rst_n is asynchronous and release_sync synchronises its release. Only the
# assertion is bounded, from the pin to every reset input. rst_n also drives
# the data input of the first stage, which is left untimed for the same reason.
set_max_delay 10 -from [get_ports rst_n] -to [all_registers -async_pins]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
