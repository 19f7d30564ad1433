* mvh_inv_x1 with a multiplier on the PMOS
.subckt mvh_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=2
.ends
