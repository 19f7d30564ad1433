* a kit resistor, which the stress bench has no rating for
.subckt cell_a A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 A Y rhigh w=0.5u l=10u
.ends
