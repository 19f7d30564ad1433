# Settings of the VDDL sweep's tests

lowest_vddl_v = 0.5
steps = 8

[cell.test_shifter]
figure = "test_min_vddl_v"
step_ns = 5

[cell.test_shifter_vddl]
figure = "test_vddl_min_vddl_v"
step_ns = 10
