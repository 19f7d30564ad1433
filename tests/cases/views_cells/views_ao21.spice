* views_ao21, Y = A&B | C
.subckt views_ao21 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 X B N1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN3 X C VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 X A P1 VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
XMP2 X B P1 VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
XMP3 P1 C VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN4 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP4 Y X VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
