# Three-state drivers kept through eliminate_dead_logic

source $::env(PLATFORM_DIR)/three_state.tcl
set ::camux_instances_before [llength [[ord::get_db_block] getInsts]]
set drivers [camux_three_state_drivers]
if {[llength $drivers] > 0} {
    set_dont_touch [get_cells $drivers]
}
puts "keep_three_state: [llength $drivers] three-state drivers marked dont_touch"
