current_design tultank_seq

# CLOCKS
# The tester clock at its fastest, 50 MHz, and DIVOUT 10% above its highest frequency of 379.5 MHz
create_clock -name tester -period 20.0 [get_ports clk]
create_clock -name divout -period 2.395 [get_ports divout]

# The gate and its acknowledge cross through two-flop synchronisers. The count bus is read one
# tester clock after the counter has stopped, so no path between the clocks is timed.
set_clock_groups -asynchronous -group tester -group divout

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n test gate_short window* step_low* step_high*}]
set_input_delay 4.0 -clock tester $inputs
set_output_delay 4.0 -clock tester [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
