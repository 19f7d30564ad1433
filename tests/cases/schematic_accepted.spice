* mvh_inv_x1 with its pin directions before the subcircuit, a continuation line and .end
*.PININFO A:I Y:O VDD:B VSS:B
.subckt mvh_inv_x1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 $ the pull-down
XMP Y A VDD VDD sg13_hv_pmos
+ w=2.0e-6 l=450n ng=2
.ends mvh_inv_x1
.end
