* Hand-written cells of the static bench's tests. At tt, VDD is 3.3 V and VDDL 1.2 V.

* A low: 33 nA through R0. A high: 33 nA and about 330 nA through X1 and R1.
.subckt test_draws_high A Y VDD VSS
R0 VDD VSS 100meg
R1 VDD n 10meg
X1 n A VSS VSS sg13_hv_nmos w=1u l=0.45u
R2 Y VSS 1meg
.ends test_draws_high

* A low: 33 nA through R0 and 330 nA through R1. A high: 33 nA and 210 nA.
.subckt test_draws_low A Y VDD VSS
R0 VDD VSS 100meg
R1 VDD A 10meg
R2 Y VSS 1meg
.ends test_draws_low

* VDD draws 330 nA and VDDL 120 nA in both states.
.subckt test_vddl A Y VDD VDDL VSS
R0 VDD VSS 10meg
R1 VDDL VSS 10meg
R2 A Y 1meg
R3 Y VSS 1meg
.ends test_vddl

* VDD draws 210 nA through R0 into VDDL, and VDDL sinks 60 nA of it in R1, so VDDL takes back 150 nA.
.subckt test_return A Y VDD VDDL VSS
R0 VDD VDDL 10meg
R1 VDDL VSS 20meg
R2 A Y 1meg
R3 Y VSS 1meg
.ends test_return

* VDD draws 330 nA through R0 and B, held high at VDD, draws 33 nA through R1.
.subckt test_gated A B Y VDD VSS
R0 VDD VSS 10meg
R1 B VSS 100meg
R2 A Y 1meg
R3 Y VSS 1meg
.ends test_gated
