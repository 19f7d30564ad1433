# The cell table spells step_ns as step

lowest_vddl_v = 0.5
steps = 8

[cell.test_shifter]
figure = "test_min_vddl_v"
step = 5
