* a capacitor whose value is no number
.subckt cell_a A Y VDD VSS
Cw0 A Y two
.ends
