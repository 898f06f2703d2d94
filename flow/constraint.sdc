set period 36.87

create_clock -name slot_clk -period $period [get_ports slot_clk]

# analog inputs hold from 3 ns before to 5 ns after each edge
# rst_n asserts at any time, so only its release is timed, as recovery and removal
set window_inputs [get_ports {rst_n slot0 decision[*]}]
set_input_delay -clock slot_clk -max [expr {$period - 3.0}] $window_inputs
set_input_delay -clock slot_clk -min 5.0 $window_inputs

# every output settles 9 ns after the edge, ahead of the next strobe
# the last strobe came 11 ns or more before the edge, so outputs may change right after it
set_output_delay -clock slot_clk -max [expr {$period - 9.0}] [all_outputs]
set_output_delay -clock slot_clk -min 0.0 [all_outputs]

# thr is held static while the block runs
set_input_delay -clock slot_clk 0.0 [get_ports {thr[*]}]
set_false_path -from [get_ports {thr[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
