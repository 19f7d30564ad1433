* A netlist with a statement outside its subcircuit
.subckt test_draws_low A Y VDD VSS
R0 VDD VSS 100meg
.ends test_draws_low
R1 VDD A 10meg
