* mvh_tap
.subckt mvh_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends
