current_design controller

create_clock -name clk -period 20 [get_ports clk]

# the rings run free; 3.5 ns is faster than the 3.9 ns at which a counter saturates in the
# 1 us window, and than the 5 ns of the fastest ring allowed (200 counts)
create_clock -name ring_n_clock -period 3.5 [get_ports ring_n]
create_clock -name ring_p_clock -period 3.5 [get_ports ring_p]

# the window enters each ring domain through two flops, and the counts are read only once the
# window has closed and held for four cycles, so no path between the domains is timed
set_clock_groups -asynchronous -group clk -group ring_n_clock -group ring_p_clock

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers drive every input and take every output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set inputs [get_ports {rst_n above_low_boundary above_high_boundary}]
set_input_delay 4 -clock clk $inputs
set_output_delay 4 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
