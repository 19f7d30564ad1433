# A held level between the rails

[cell.test_gated]
figure = "gated_max_na"
held = { B = 0.5 }
