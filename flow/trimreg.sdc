# Trim register constraints for the stock flow, at the slow and fast corners
current_design trimreg

# Shift clock from the tester
create_clock -name sclk -period 100.0 [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
# Each output drives one level shifter (its input inverter and two 4 um hv
# pull-downs) and its wire, about 30 fF in all.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Tester inputs
# The tester moves sdi and sle within 10 ns of the falling sclk edge, so every
# rising edge sees them settled 40 ns before and held 40 ns after it.
set_input_delay -clock sclk -max 60.0 [get_ports {sdi sle}]
set_input_delay -clock sclk -min 40.0 [get_ports {sdi sle}]

# rst_n is asynchronous. The tester releases it while sclk is held low and
# waits at least half a period before the next rising edge, so the release must
# reach every register within 50 ns, and removal is not timed. The zero input
# delay only gives the port a reference, because the max delay replaces the
# clock's recovery requirement.
set_input_delay -clock sclk 0.0 [get_ports rst_n]
set_max_delay 50.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Held outputs
# The level shifters need each code bit settled half a period after the
# loading edge, and the tester waits milliseconds before the first decision.
set_output_delay -clock sclk -max 50.0 [all_outputs]
set_output_delay -clock sclk -min 0.0 [all_outputs]
