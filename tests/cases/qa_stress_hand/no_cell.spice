* the chain without the driven cell
.subckt drive A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 VDD A Y VDD sg13_hv_pmos w=2u l=0.45u $ output on the source
Cw0 A Y 0.2f
Cw1 Y VDD 0.1f
Cw2 A VSS 0.3f
Rsub sub 0 1m
.ends drive
