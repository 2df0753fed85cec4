current_design revku_cal

# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# INPUTS
set_input_delay -clock clk -max 2.0 [get_ports {rst_n en}]
set_input_delay -clock clk -min 0.2 [get_ports {rst_n en}]

# cmp comes from the comparator, which is strobed at the falling edge and holds its decision until the next strobe.
# Its bench puts cmp within 1 ns of the strobe at every corner, and 1.5 ns is allowed here.
set_input_delay -clock clk -clock_fall -max 1.5 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports cmp]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
