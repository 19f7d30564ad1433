# Cells of the characteriser's test library

[cell.mvh_test_aoi21]
function = { Y = "!(A&B | C)" }
may_stay_open = ["Y"]
