# The step count is missing

lowest_vddl_v = 0.5

[cell.test_shifter]
figure = "test_min_vddl_v"
step_ns = 5
