# A cell without the levels of its other inputs

[cell.test_draws_high]
figure = "high_max_na"
