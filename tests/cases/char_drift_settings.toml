# Characterisation settings of the characteriser's tests of edges from the DC state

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

# Y falls 7.4 ns after A from the DC state with A high, past the default 6 ns window.
[cell.mvh_test_drift]
settle_ns = 30
