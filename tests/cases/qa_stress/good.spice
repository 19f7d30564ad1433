* two cells with wiring, written for the netlist reader's tests
.subckt cell_a A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=2u
+ l=0.45u
Cw0 A Y 2.1e-16
Rsub VSS 0 1m
.ends cell_a
.subckt cell_b Y VDD VSS
X0 Y VSS VDD VDD sg13_hv_pmos w=1u l=0.45u $ a pull-up
.ends
