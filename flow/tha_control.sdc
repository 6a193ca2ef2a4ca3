# tha_control on vdd_logic, 100 MHz
current_design tha_control

# clock
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load at the pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ready is sampled on clk outside the block
set_output_delay -clock clk -max 2.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# wake and rst_n are asynchronous. They reach the clock gate's enable and every flop's
# clear. A flop whose clear lifts as the first gated edge arrives either keeps its
# clear value or is loaded again before use, so besides the gate's latch only the
# first synchroniser flop takes the crossing. We bound the spread to one period, so
# every clear lifts within a cycle of the gate opening, and check no hold, which has
# no meaning without a launching clock.
set_max_delay 10 -ignore_clock_latency -from [get_ports {wake rst_n}]
set_false_path -hold -from [get_ports {wake rst_n}]

# en is combinational from wake and rst_n to the level shifter, well inside the
# 50 ns that the analog blocks have to wake
set_max_delay 2 -from [get_ports {wake rst_n}] -to [get_ports en]

# wake_cycles is quasi-static. It is set while asleep, when every flop is held in
# clear, and the counter loads it in the first gated cycles after a wake, so it gets
# the same one-period bound and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports wake_cycles]
set_false_path -hold -from [get_ports wake_cycles]
