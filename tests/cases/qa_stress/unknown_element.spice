* an element kind that the reader does not know
.subckt cell_a A Y VDD VSS
M0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
