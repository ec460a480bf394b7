# ELMAS sequencer constraints

current_design elmas_sequencer

# Clock at 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# Inputs and outputs
# The inputs come from the comparator, the reset pin and the trim pins, and the outputs
# drive the analog blocks' gates, so a fifth of the period is kept on each side.
set_input_delay 20 -clock clk [delete_from_list [all_inputs] [get_ports {clk trip_raw}]]
set_output_delay 20 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# Asynchronous trip
# TRIP_RAW sets the cut flop and gates the switch outputs with no clock, and the state logic sees
# it only through the two-flop synchroniser, so no path from it is timed against the clock.
set_false_path -from [get_ports trip_raw]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
