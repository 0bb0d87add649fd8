# Cell areas from the LEF against the area rows of the limits file

source [file join [file dirname [file dirname [file normalize [info script]]]] common common.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval area {}

# area rows {name cell max}
proc area::rows {limits} {
    set rows {}
    foreach table [char::cells::tables $limits spec] {
        if {![dict exists $table figure]} {
            error "$limits: a spec row has no figure"
        }
        if {![regexp {^(\S+)\.area_um2$} [dict get $table figure] -> cell]} continue
        if {![dict exists $table name]} {
            error "$limits: the area row of $cell has no name"
        }
        set name [dict get $table name]
        if {![dict exists $table max] || ![string is double -strict [dict get $table max]]} {
            error "$limits: area row $name has no numeric max"
        }
        lappend rows [list $name $cell [dict get $table max]]
    }
    if {![llength $rows]} {
        error "$limits: no area rows found"
    }
    return $rows
}

# Signoff's own area rows measure the bounding box of the whole GDS, where NWell and the rails
# reach past the cell edge, so we check the LEF size here instead. Each row is {name cell area max pass}.
proc area::check {limits lef_dir cells} {
    set result {}
    foreach row [rows $limits] {
        lassign $row name cell max
        if {$cell ni $cells} continue
        set value [char::cells::area [file join $lef_dir $cell.lef] $cell]
        set value [expr {round($value * 1e6) / 1e6}]
        lappend result [list $name $cell $value $max [expr {$value <= $max + 1e-9}]]
    }
    return $result
}
