# bagra_logic constraints

source /opt/signoff/sdc.tcl

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# Once the tree is built, the port delays count from the registers' mean clock arrival rather
# than from the clk pin, because the comparators see clk through a driver of their own too.
set outside [at_mean_arrival clk]

# comparator latches
set_input_delay {*}$outside -max 1.6 [get_ports {therm[*]}]
set_input_delay {*}$outside -min 0.33 [get_ports {therm[*]}]

set_input_delay {*}$outside 1.0 [get_ports rst_n]
set_output_delay {*}$outside -max 1.0 [get_ports {d[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {d[*]}]

# Asynchronous pins
# test_start, scan_clk and scan_en reach only two-flop synchronisers. We bound their paths to
# 2 ns so that the order in which the tester moves scan_en and scan_clk survives, and drop the
# hold checks because the pins change at any time.
set sync_inputs [get_ports {test_start scan_clk scan_en}]
set_max_delay 2.0 -ignore_clock_latency -from $sync_inputs
set_false_path -hold -from $sync_inputs

# en and test_mode reach the clock gates' latches, the analog enable and (test_mode) the
# controller's logic with no synchroniser, because they must act while the clock is gated.
# They stay put for a whole conversion run or measurement, so we only ask that a change
# settles within one cycle, and drop the hold checks.
set mode_inputs [get_ports {en test_mode}]
set_max_delay 5.0 -ignore_clock_latency -from $mode_inputs
set_false_path -hold -from $mode_inputs

# The analog blocks take tens of nanoseconds to wake and the tester shifts at 25 MHz at most,
# so one cycle bounds en_analog and scan_out, and their hold checks go.
set async_outputs [get_ports {en_analog scan_out}]
set_max_delay 5.0 -to $async_outputs
set_false_path -hold -to $async_outputs
