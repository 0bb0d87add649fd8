# Three-state drivers of the block

# Every instance of a cell whose Liberty gives it a three-state output
proc camux_three_state_drivers {} {
    set masters {}
    foreach cell [get_lib_cells */*] {
        foreach pin [get_lib_pins -quiet -of_objects $cell] {
            if {[get_property $pin direction] eq "tristate"} {
                lappend masters [get_name $cell]
            }
        }
    }
    set drivers {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] in $masters} {
            lappend drivers [$inst getName]
        }
    }
    return $drivers
}
