# A held level that is a word

[cell.test_gated]
figure = "gated_max_na"
held = { B = "high" }
