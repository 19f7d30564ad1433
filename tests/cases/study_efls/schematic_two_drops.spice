* mvh_lsefls_x1 with two drops, MCB 2 um2 and MCV 8 um2, for the schematic comparison
.subckt mvh_lsefls_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1A VDD VDD V1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN1B V1 V1 V VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMCV VDD V VDD VDD sg13_hv_pmos w=2.0u l=4.0u ng=1
XMP1 V OUT VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMP2 B A V VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMN2 B A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMCB VSS B VSS VSS sg13_hv_nmos w=1.2u l=1.665u ng=1
XMP3 OUT B VDD VDD sg13_hv_pmos w=0.5u l=1.0u ng=1
XMN3 OUT B A VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP4 OUT_N OUT VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN4 OUT_N OUT VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP5 Y OUT_N VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN5 Y OUT_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
