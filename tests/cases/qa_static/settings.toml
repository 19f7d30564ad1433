# Settings of the static bench's tests

[cell.test_draws_high]
figure = "high_max_na"
held = {}

[cell.test_draws_low]
figure = "low_max_na"
held = {}

[cell.test_vddl]
figure = "vddl_max_na"
held = {}

[cell.test_return]
figure = "return_max_na"
held = {}

[cell.test_gated]
figure = "gated_max_na"
held = { B = 1 }
