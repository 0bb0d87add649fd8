# Tap cells for camux rows

# Every row gets its own taps, in columns that line up from row to row, so
# that the power straps can land on them. Each point of a row lies within half
# the template's tap pitch of a tap centre, which keeps every Activ within LU.a
# and LU.b of a tie, and the columns are close enough for the row current
# budget. OpenROAD's tapcell puts taps in every other row only.
source $::env(PLATFORM_DIR)/template.tcl
source $::env(PLATFORM_DIR)/tap_columns.tcl

cut_rows

set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$master eq "NULL"} {
    error "tapcell: no master $::env(TAP_CELL_NAME)"
}
set half [expr {[$master getWidth] / 2}]

# widest core cell of the netlist
set widest ""
set widest_width 0
foreach inst [$block getInsts] {
    set cell [$inst getMaster]
    if {[$cell isCore] && [$cell getWidth] > $widest_width} {
        set widest [$cell getName]
        set widest_width [$cell getWidth]
    }
}

set count 0
foreach row [$block getRows] {
    set box [$row getBBox]
    set columns [camux::tap_columns [$box xMin] [$box xMax] $::env(CAMUX_ROW_CURRENT)]
    if {$widest ne ""} {
        camux::check_runs [$box xMin] [$box xMax] $columns [$master getWidth] $widest $widest_width
    }
    set index 0
    foreach centre $columns {
        set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$index"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$centre - $half}] [$box yMin]
        $inst setPlacementStatus LOCKED
        incr index
        incr count
    }
}
puts "tapcell: $count taps in [llength [$block getRows]] rows"
