# Settings that are not TOML

[cell.test_draws_high]
figure = high_max_na
held = {}
