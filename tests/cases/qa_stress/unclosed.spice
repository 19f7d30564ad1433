* a subcircuit that is never closed
.subckt cell_a A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
