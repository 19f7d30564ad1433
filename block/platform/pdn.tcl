# Power grid

# Name the supplies
set_voltage_domain -name CORE -power VDD -ground VSS

# Follow the Metal1 rails and join them with Metal4 straps, which are the block's supply pins
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -spacing 2.64 -pitch 15.36 -offset 3.84 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
