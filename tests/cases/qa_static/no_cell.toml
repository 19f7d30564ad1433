# No cell at all

[cells.test_draws_high]
figure = "high_max_na"
held = {}
