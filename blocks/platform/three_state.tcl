# Three-state drivers of the block

proc camux_three_state_drivers {} {
    set drivers {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] in $::env(CAMUX_THREE_STATE_CELLS)} {
            lappend drivers [$inst getName]
        }
    }
    return $drivers
}
