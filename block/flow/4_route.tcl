# Global and detailed route

source [file join [file dirname [info script]] common.tcl]
read_step 3_pdn
set_routing_layers -signal $signal_layers

# Route the signal nets
global_route -verbose
detailed_route -output_drc $out/4_route_drc.rpt -verbose 1

# Count the violations left after the last iteration
set violations [detailed_route_num_drvs]
puts "route: $violations violations after the last iteration"
if {$violations != 0} {
    fail "detailed_route left $violations violations, listed in $out/4_route_drc.rpt"
}

# Check antennas and connectivity
check_antennas -report_file $out/4_route_antenna.rpt
write_db $out/4_route.odb
