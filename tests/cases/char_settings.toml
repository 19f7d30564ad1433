# Characterisation settings of the characteriser's test library, on a small grid

[thresholds]
delay_pct = 50
slew_lower_pct = 10
slew_upper_pct = 90

[library]
name = "test"
max_transition_ns = 1.2
max_capacitance_corner = "ss"

[grid]
slews = 2
loads = 3

[run]
step_limit = 200000

# Supply ranges of a low-to-high shifter, as the project's settings give them
[level_shifter]
input_range_v = [1.08, 1.32]
output_range_v = [3.0, 3.3]
