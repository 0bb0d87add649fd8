# Wire and via resistance and capacitance from the kit's technology LEF

# A minimum-width wire on each routing layer: RPERSQ over the width, and the
# area capacitance plus both edges. Liberty units are kohm and pF.
set tech [ord::get_db_tech]
foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
    set layer [$tech findLayer $name]
    set width [ord::dbu_to_microns [$layer getWidth]]
    set resistance [expr {[$layer getResistance] / $width / 1000.0}]
    set capacitance [expr {[$layer getCapacitance] * $width + 2 * [$layer getEdgeCapacitance]}]
    set_layer_rc -layer $name -resistance $resistance -capacitance $capacitance
}
foreach name {Via1 Via2 Via3 Via4} {
    set_layer_rc -via $name -resistance [expr {[[$tech findLayer $name] getResistance] / 1000.0}]
}
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
