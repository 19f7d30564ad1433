# Power grid

source [file join [file dirname [info script]] common.tcl]
read_step 2_place
source [file join $platform_dir pdn.tcl]
pdngen
write_db $out/3_pdn.odb
