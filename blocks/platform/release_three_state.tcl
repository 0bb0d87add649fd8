# Three-state drivers released after the floorplan

# A cell netlist has no dead logic, so an instance that the floorplan removed
# was live, most likely behind a three-state driver that no Liberty marks.
set instances [llength [[ord::get_db_block] getInsts]]
if {$instances != $::camux_instances_before} {
    error "release_three_state: the floorplan removed [expr {$::camux_instances_before - $instances}]\
        of $::camux_instances_before instances"
}

# global_connect leaves the supply pins of a dont_touch instance unconnected.
set drivers [camux_three_state_drivers]
if {[llength $drivers] > 0} {
    unset_dont_touch [get_cells $drivers]
}
puts "release_three_state: [llength $drivers] three-state drivers released"
