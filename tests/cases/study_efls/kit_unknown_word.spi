* sg13g2_LevelUp with one device line that carries a word the study does not read
.subckt sg13g2_LevelUp vdd iovdd vss i o
Xn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=2.75um
Xn_lvld_n vss i lvld_n vss sg13_hv_nmos l=0.45um w=1.0um m=2
.ends sg13g2_LevelUp
