* Port lists of the VDDL sweep's test cells
.subckt test_shifter A Y VDD VSS
R1 A Y 1k
.ends test_shifter
.subckt test_shifter_vddl A Y VDD VDDL VSS
R1 A Y 1k
.ends test_shifter_vddl
.subckt test_inverter A Y VDD VSS
R1 A Y 1k
.ends test_inverter
