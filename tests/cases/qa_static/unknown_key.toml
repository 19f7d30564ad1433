# A key the bench does not know

settle_us = 10

[cell.test_draws_high]
figure = "high_max_na"
held = {}
