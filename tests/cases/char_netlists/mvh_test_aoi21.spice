* mvh_test_aoi21, a test netlist in the form of an extracted one
.subckt mvh_test_aoi21 A B C Y VDD VSS
X0 n1 A VSS VSS sg13_hv_nmos ad=0.32p pd=2.64u as=0.32p ps=2.64u w=1u l=0.45u pre_layout=0
X1 Y B n1 VSS sg13_hv_nmos ad=0.32p pd=2.64u as=0.32p ps=2.64u w=1u l=0.45u pre_layout=0
X2 Y C VSS VSS sg13_hv_nmos ad=0.32p pd=2.64u as=0.32p ps=2.64u w=1u l=0.45u pre_layout=0
X3 p1 A VDD VDD sg13_hv_pmos ad=0.64p pd=4.64u as=0.64p ps=4.64u w=2u l=0.45u pre_layout=0
X4 p1 B VDD VDD sg13_hv_pmos ad=0.64p pd=4.64u as=0.64p ps=4.64u w=2u l=0.45u pre_layout=0
X5 Y C p1 VDD sg13_hv_pmos ad=0.64p pd=4.64u as=0.64p ps=4.64u w=2u l=0.45u pre_layout=0
Cw0 Y VSS 5e-16
.ends mvh_test_aoi21
