* mvh_inv_x1 with no pin directions
.subckt mvh_inv_x1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
