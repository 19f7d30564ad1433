* mvh_dfrbp_dice_x1
* DICE flip-flop, rising edge, active-low reset.
* The master m_x1 to m_x4 and the slave s_x1 to s_x4 are DICE latches. Node x(i) drives the pull-up of x(i+1)
* and the pull-down of x(i-1), x4 wrapping to x1, so x1 and x3 hold one value and x2 and x4 the other.
* Data and reset act on x1 and x3 of each latch only. Clock and reset each have driver a (clk_a_n, clk_a,
* rst_a, rst_a_n) for the devices on x1 and driver b for those on x3, so no internal net reaches the write
* or reset devices of two storage nodes of one latch.
* d_n = NAND(D, RESET_B) enters the master while CLK is low. The slave's inputs s_d1 and s_d3 are buffered
* from m_x1 and m_x3 and enter while CLK is high. Q and Q_N are buffered from s_x2 and s_x3.
.subckt mvh_dfrbp_dice_x1 D CLK RESET_B Q Q_N VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B

* Clock driver a serves x1 of both latches, driver b serves x3
XMPCA1 clk_a_n CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNCA1 clk_a_n CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPCA2 clk_a clk_a_n VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNCA2 clk_a clk_a_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPCB1 clk_b_n CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNCB1 clk_b_n CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPCB2 clk_b clk_b_n VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNCB2 clk_b clk_b_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* Reset driver a serves x1 of both latches, driver b serves x3
XMPRA1 rst_a RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNRA1 rst_a RESET_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPRA2 rst_a_n rst_a VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNRA2 rst_a_n rst_a VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPRB1 rst_b RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNRB1 rst_b RESET_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPRB2 rst_b_n rst_b VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNRB2 rst_b_n rst_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* Data gated by reset
XMPD1 d_n D VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMPD2 d_n RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMND1 d_n D d_s VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMND2 d_s RESET_B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1

* Master latch
XMPM1 m_x1 m_x4 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMNM1 m_x1 m_x2 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMPM2 m_x2 m_x1 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMNM2 m_x2 m_x3 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMPM3 m_x3 m_x2 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMNM3 m_x3 m_x4 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMPM4 m_x4 m_x3 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMNM4 m_x4 m_x1 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1

* Write the master while CLK is low
XMNTM1 m_x1 clk_a_n d_n VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPTM1 m_x1 clk_a d_n VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNTM3 m_x3 clk_b_n d_n VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPTM3 m_x3 clk_b d_n VDD sg13_hv_pmos w=1.0u l=0.45u ng=1

* Reset the master to m_x1 = m_x3 = 1
XMPRM1 m_x1 rst_a_n VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMPRM3 m_x3 rst_b_n VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1

* Buffer the slave's inputs
XMPB1 s_d1 m_x1 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNB1 s_d1 m_x1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPB3 s_d3 m_x3 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNB3 s_d3 m_x3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* Slave latch
XMPS1 s_x1 s_x4 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMNS1 s_x1 s_x2 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMPS2 s_x2 s_x1 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMNS2 s_x2 s_x3 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMPS3 s_x3 s_x2 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMNS3 s_x3 s_x4 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMPS4 s_x4 s_x3 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMNS4 s_x4 s_x1 VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1

* Write the slave while CLK is high
XMNTS1 s_x1 clk_a s_d1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPTS1 s_x1 clk_a_n s_d1 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNTS3 s_x3 clk_b s_d3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPTS3 s_x3 clk_b_n s_d3 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1

* Reset the slave to s_x1 = s_x3 = 0
XMNRS1 s_x1 rst_a VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMNRS3 s_x3 rst_b VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1

* Buffer the outputs
XMPQ Q s_x2 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
XMNQ Q s_x2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPQN Q_N s_x3 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1
XMNQN Q_N s_x3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
