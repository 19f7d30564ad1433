# Block flow settings

# Read the platform and the row template's numbers
set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir .. platform platform.tcl]
source $::env(BLOCK_ROWS)
set out $::env(BLOCK_OUT)

# Fail on any error, with the step's name
proc fail {message} {
    puts "flow: $message"
    exit 1
}

# Read the kit's technology LEF and the library's views
proc read_views {} {
    global tech_lef
    read_lef $tech_lef
    read_lef $::env(LEF_DIR)/$::site_name.lef
    foreach cell $::env(BLOCK_CELLS) {
        read_lef $::env(LEF_DIR)/$cell.lef
    }
    read_liberty $::env(LIB_DIR)/$::env(BLOCK_LIB)
}

# Read the last step's database
proc read_step {name} {
    global out
    read_views
    read_db $out/$name.odb
    read_sdc $::env(BLOCK_SDC)
}

# Use the cores the build may use
set_thread_count $::env(BLOCK_THREADS)
