# CLOCK
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT BUDGETS
# Budgets count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The controls come from the 1.2 V logic on the same clock.
set logic_inputs [get_ports {rst_n start long_conv test_mode test_swap test_chop test_vbe test_dem*}]
set_input_delay {*}$outside -max 3000 $logic_inputs
set_input_delay {*}$outside -min 0.2 $logic_inputs

# bs leaves the comparator's latch after the clock edge and crosses level_down, whose input has about 4 ns of RC.
set_input_delay {*}$outside -max 1000 [get_ports bs]
set_input_delay {*}$outside -min 2 [get_ports bs]

# The outputs drive level_up ahead of the analog blocks, and the count goes back to the 1.2 V logic.
set_output_delay {*}$outside -max 3000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
