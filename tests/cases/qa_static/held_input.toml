# The held inputs name A, which the bench sets itself

[cell.test_draws_high]
figure = "high_max_na"
held = { A = 1 }
