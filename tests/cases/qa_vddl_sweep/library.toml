# Cells of the VDDL sweep's tests

# A follows VDDL, which the corner gives because the cell has no port for it
[cell.test_shifter]
function = { Y = "A" }
supply = { A = "VDDL" }

# A follows the cell's own VDDL port
[cell.test_shifter_vddl]
function = { Y = "A" }
supply = { A = "VDDL" }

# No input follows VDDL
[cell.test_inverter]
function = { Y = "!A" }
