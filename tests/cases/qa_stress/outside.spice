* a device outside any subcircuit
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.subckt cell_a A Y VDD VSS
.ends
