# Power grid for camux rows

source $::env(PLATFORM_DIR)/template.tcl

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# tap columns
set block [ord::get_db_block]
set rows {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $::env(TAP_CELL_NAME)} {
        continue
    }
    set box [$inst getBBox]
    dict lappend rows [$box yMin] [expr {([$box xMin] + [$box xMax]) / 2}]
}
if {[dict size $rows] != [llength [$block getRows]]} {
    error "pdn: [dict size $rows] of [llength [$block getRows]] rows hold taps"
}
set columns [lsort -integer [lindex [dict values $rows] 0]]
dict for {y centres} $rows {
    if {[lsort -integer $centres] ne $columns} {
        error "pdn: the taps of the row at [ord::dbu_to_microns $y] um are not in the columns of the others"
    }
}
set core [$block getCoreArea]
set offset [ord::dbu_to_microns [expr {[lindex $columns 0] - [$core xMin]}]]
if {[llength $columns] > 1} {
    set pitch [ord::dbu_to_microns [expr {[lindex $columns 1] - [lindex $columns 0]}]]
} else {
    set pitch [ord::dbu_to_microns [$core dx]]
}

# The cells' rails are thin Metal1 (0.26 um, about 0.52 ohm/um). A pair of
# Metal4 straps, VDD on the left and VSS on the right, comes down onto them
# only over the tap columns, because the tap cell is the one cell with no
# Metal2 for the via stacks to meet. The tap columns are close enough for the
# one-cut stacks at the row current budget (tap_columns.tcl). A horizontal
# Metal5 mesh above carries the supply pins, with enough Via4 cuts at each
# crossing for the stacks between crossings. Widths and gaps come from the
# kit's rules through the template.
set strap $camux::strap_width
set gap $camux::strap_gap
set mesh $camux::mesh_width
set mesh_pitch [expr {$camux::mesh_rows * $camux::row_height}]

# A Metal5 strap feeds its mesh_rows rows along the whole core from the pins.
set load [expr {$camux::mesh_rows * $::env(CAMUX_ROW_CURRENT) / 1000.0 * [ord::dbu_to_microns [$core dx]]}]
if {$load > $mesh * $camux::mesh_current} {
    error "pdn: a Metal5 strap of $mesh um carries [format %.2f $load] mA for\
        $camux::mesh_rows rows of [ord::dbu_to_microns [$core dx]] um, over its [format %.2f [expr {$mesh * $camux::mesh_current}]] mA"
}

# OpenROAD takes -offset as the centre line of the first strap, the VDD one,
# so that sits half a strap and half a gap left of the tap column. The mesh
# starts one row up, which keeps its first pair inside the core.
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width $camux::rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap -spacing $gap -starts_with POWER \
    -pitch $pitch -offset [expr {$offset - ($strap + $gap) / 2}]
add_pdn_stripe -grid core -layer Metal5 -width $mesh -spacing $camux::mesh_gap \
    -pitch $mesh_pitch -offset $camux::row_height -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
