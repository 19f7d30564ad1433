# Cell functions of the view writers' test library

[cell.mvh_inv_x1]
function = { Y = "!A" }

[cell.mvh_tap]
kind = "tap"

# Liberty's * and + with no parentheses, so the precedence must carry into Verilog
[cell.views_ao21]
function = { Y = "A*B+C" }
