* a continuation line with no statement before it
+ l=0.45u
.subckt cell_a A Y VDD VSS
.ends
