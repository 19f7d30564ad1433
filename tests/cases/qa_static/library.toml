# Cells of the static bench's tests

# An NMOS gated by A draws more with A high
[cell.test_draws_high]
function = { Y = "A" }
supply = { A = "VDDL" }

# A resistor from VDD to A draws more with A low
[cell.test_draws_low]
function = { Y = "A" }
supply = { A = "VDDL" }

# VDD and VDDL both draw
[cell.test_vddl]
function = { Y = "A" }
supply = { A = "VDDL" }

# VDDL takes back part of what VDD gives
[cell.test_return]
function = { Y = "A" }
supply = { A = "VDDL" }

# B is held at the level of the settings
[cell.test_gated]
function = { Y = "A&B" }
supply = { A = "VDDL" }

# The input is not called A
[cell.test_renamed]
function = { Y = "D" }
supply = { D = "VDDL" }
