# Floorplan and tracks

source [file join [file dirname [info script]] common.tcl]
read_views
read_verilog $::env(BLOCK_VERILOG)
link_design $::env(BLOCK_TOP)
read_sdc $::env(BLOCK_SDC)

# Make the core exactly the rows
set core_right [expr {$die_margin_x + $rows_width}]
set core_top [expr {$die_margin_y + $rows_height}]
initialize_floorplan -site $site_name \
    -die_area [list 0 0 [expr {$core_right + $die_margin_x}] [expr {$core_top + $die_margin_y}]] \
    -core_area [list $die_margin_x $die_margin_y $core_right $core_top]
source [file join $platform_dir make_tracks.tcl]

# Check the rows
set rows [[ord::get_db_block] getRows]
if {[llength $rows] != $rows_count} {
    fail "the core holds [llength $rows] rows, the rows file $rows_count"
}
foreach row $rows {
    puts "floorplan: [$row getName] [$row getOrient] [$row getSiteCount] sites at [$row getOrigin]"
}
write_db $out/1_floorplan.odb
