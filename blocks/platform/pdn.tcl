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
# Metal5 mesh above carries the supply pins. At four rows' pitch, a Metal4 to
# Metal5 crossing carries at most two stacks' current, within its three Via4
# cuts, and a strap between crossings about one stack's.
set strap 0.30
set gap 0.21

# OpenROAD takes -offset as the centre line of the first strap, the VDD one,
# so that sits half a strap and half a gap left of the tap column.
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width $camux::rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap -spacing $gap -starts_with POWER \
    -pitch $pitch -offset [expr {$offset - ($strap + $gap) / 2}]
add_pdn_stripe -grid core -layer Metal5 -width 1.2 -spacing 1.2 \
    -pitch [expr {4 * $camux::row_height}] -offset 3.36 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
