* a MOS instance with three terminals
.subckt cell_a A Y VDD VSS
X0 Y A VSS sg13_hv_nmos w=1u l=0.45u
.ends
