* the chain with a cell that holds its input on a diffusion
.subckt drive A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 VDD A Y VDD sg13_hv_pmos w=2u l=0.45u $ output on the source
Cw0 A Y 0.2f
Cw1 Y VDD 0.1f
Cw2 A VSS 0.3f
Rsub sub 0 1m
.ends drive
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 A Y VDD VDD sg13_hv_pmos w=2u l=0.45u
Cw0 A VDD 0.05f
Cw1 A Y 0.15f
Cw2 Y VSS 0.4f
.ends cell
