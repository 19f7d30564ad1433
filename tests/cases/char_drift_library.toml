# Cells of the characteriser's tests of edges from the DC state

[cell.mvh_test_drift]
function = { Y = "A" }
