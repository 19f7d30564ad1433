* mvh_test_drift, a test buffer whose pull-down gate swings only to a slowly settling virtual supply V
* With A high, R2 pulls V down to 0.67 V with a time constant of 80 ns, so Y falls slowly from that DC state.
.subckt mvh_test_drift A Y VDD VSS
X0 P A VDD VDD sg13_hv_pmos w=1u l=0.45u
X1 P A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
X2 N A V V sg13_hv_pmos w=1u l=0.45u
X3 N A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
X4 Y P VDD VDD sg13_hv_pmos w=2u l=0.45u
X5 Y N VSS VSS sg13_hv_nmos w=1u l=0.45u
X6 D A VSS VSS sg13_hv_nmos w=1u l=0.45u
R1 VDD V 400k
R2 V D 100k
C1 V VSS 1p
.ends mvh_test_drift
