* DICE latch with a cross-link cut
* Hand-written test case: the pull-up of l_x2, gated by l_x1, is gone.
.subckt dice_latch_cut D G Q VDD VSS
XPA1 g_a_n G VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XNA1 g_a_n G VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPA2 g_a g_a_n VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XNA2 g_a g_a_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPB1 g_b_n G VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XNB1 g_b_n G VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPB2 g_b g_b_n VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XNB2 g_b g_b_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPD d_n D VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XND d_n D VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP1 l_x1 l_x4 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XN1 l_x1 l_x2 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XN2 l_x2 l_x3 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XP3 l_x3 l_x2 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XN3 l_x3 l_x4 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XP4 l_x4 l_x3 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XN4 l_x4 l_x1 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XNT1 l_x1 g_a d_n VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XPT1 l_x1 g_a_n d_n VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XNT3 l_x3 g_b d_n VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XPT3 l_x3 g_b_n d_n VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XPQ Q l_x1 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
XNQ Q l_x1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
