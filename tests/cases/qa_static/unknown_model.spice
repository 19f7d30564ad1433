* A cell whose device has a model that the kit does not know
.subckt test_draws_high A Y VDD VSS
R0 VDD VSS 100meg
X1 Y A VSS VSS sg13_hv_nmos_unknown w=1u l=0.45u
.ends test_draws_high
