current_design sequencer

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Output budgets from the mean clock arrival at the flops
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 20 [get_ports {rst ready}]
set_output_delay {*}$outside -min 0 [get_ports {rst ready}]

# pd clears every flop at once, and its release reaches the counter only through the
# two-stage synchroniser, so its paths keep a loose bound and no hold or removal check.
set_max_delay 50 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# hold is tied off and never changes while the counter runs, so it has no timed paths.
set_false_path -from [get_ports {hold[*]}]
