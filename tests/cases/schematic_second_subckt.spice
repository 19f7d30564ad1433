* mvh_inv_x1 followed by a second subcircuit
.subckt mvh_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
.subckt mvh_buf_x1 A Y VDD VSS
.ends
