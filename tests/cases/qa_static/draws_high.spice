* The cell of cells.spice that draws more with A high, alone
.subckt test_draws_high A Y VDD VSS
R0 VDD VSS 100meg
R1 VDD n 10meg
X1 n A VSS VSS sg13_hv_nmos w=1u l=0.45u
R2 Y VSS 1meg
.ends test_draws_high
