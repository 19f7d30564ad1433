# Housekeeping block platform

# Read the kit's technology LEF in place
set platform_dir [file dirname [info script]]
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set layer_map $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
set layer_properties $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
set layer_technology $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt

# Name the extraction rules of each corner
set rcx_rules(tt) $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules
set rcx_rules(ss) $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules

# Set routing layers
set signal_layers Metal2-Metal4
set pin_horizontal_layer Metal3
set pin_vertical_layer Metal2

# The die leaves 10 Metal2 pitches beside the rows and 2 rows above and below them for pins and straps.
set die_margin_x 4.80
set die_margin_y 10.08
