# Three-state drivers released after the floorplan

# global_connect leaves the supply pins of a dont_touch instance unconnected.
source $::env(PLATFORM_DIR)/three_state.tcl
set drivers [camux_three_state_drivers]
if {[llength $drivers] > 0} {
    unset_dont_touch [get_cells $drivers]
}
puts "release_three_state: [llength $drivers] three-state drivers released"
