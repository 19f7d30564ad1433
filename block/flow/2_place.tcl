# Row placement and pins

source [file join [file dirname [info script]] common.tcl]
read_step 1_floorplan
set block [ord::get_db_block]

# Place every instance where the rows file says, and add the taps
foreach placement $rows_placements {
    lassign $placement name master x y orientation
    set location [list [expr {$die_margin_x + $x}] [expr {$die_margin_y + $y}]]
    if {[$block findInst $name] eq "NULL"} {
        if {$master ne $tap_cell} {
            fail "$name of the rows file is not in the netlist"
        }
        place_inst -name $name -cell $master -location $location -orientation $orientation -status FIRM
    } else {
        place_inst -name $name -location $location -orientation $orientation -status FIRM
    }
}

# Keep every signal net as the netlist has it, before the supply nets exist
set_dont_touch [get_nets *]

# Connect every supply pin
source [file join $platform_dir supplies.tcl]
foreach inst [$block getInsts] {
    foreach term [$inst getITerms] {
        if {[[$term getMTerm] getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} {
            fail "[$inst getName]/[[$term getMTerm] getName] has no supply net"
        }
    }
}

# Keep every instance as the netlist has it
foreach inst [$block getInsts] {
    if {![$inst isFixed]} {
        fail "[$inst getName] is [$inst getPlacementStatus], not fixed by the rows file"
    }
}
set_dont_touch [get_cells *]

# Place the pins on the die edges
place_pins -hor_layers $pin_horizontal_layer -ver_layers $pin_vertical_layer -min_distance 0.96

# Check the placement
if {[catch {check_placement -verbose} message]} {
    fail "check_placement: $message"
}
write_db $out/2_place.odb
