# Housekeeping block constraints

# Clock the flip-flops
create_clock -name clk -period 10.0 [get_ports clk]

# Set port delays
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]

# Set port edges and loads
set_input_transition 0.2 [all_inputs]
set_load 0.010 [all_outputs]
