* A latch whose pins are not those of the flip-flop
.subckt dice_latch D GATE Q VDD VSS
XMN1 Q D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
