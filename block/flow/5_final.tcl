# Routed views and parasitics

source [file join [file dirname [info script]] common.tcl]
read_step 4_route

# Write the routed views
write_def $out/5_final.def
write_verilog $out/5_final.v
write_verilog -include_pwr_gnd $out/5_final.pg.v
write_db $out/5_final.odb

# Extract each corner with its rules. extract_parasitics rewrites the wires and drops the router's
# Metal2 area patches, so nothing is written from the database after it.
foreach corner {tt ss} {
    extract_parasitics -ext_model_file $rcx_rules($corner)
    write_spef $out/5_final.$corner.spef
}
