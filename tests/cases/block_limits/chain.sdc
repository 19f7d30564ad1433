# Three-inverter chain constraints

create_clock -name vclk -period 10.0

# Set port delays
set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]

# Set port edges and loads
set_input_transition 0.2 [all_inputs]
set_load 0.002 [all_outputs]
