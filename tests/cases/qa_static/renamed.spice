* A cell whose input is D, not A
.subckt test_renamed D Y VDD VSS
R0 VDD VSS 10meg
R1 D Y 1meg
.ends test_renamed
