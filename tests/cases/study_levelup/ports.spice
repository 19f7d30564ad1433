* Test case: mvh_lsefls_x1 with a VDDL port, which the comparison does not expect
.subckt mvh_lsefls_x1 A Y VDD VDDL VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends mvh_lsefls_x1
