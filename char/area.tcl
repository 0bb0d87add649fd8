# Cell area against the specification's area rows, from the LEF size.
# This stands in for signoff's spec area rows, which measure the bounding
# box of the whole GDS (NWell and rails reach past the cell edge).

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval area {}

proc area::read_file {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Rows {name cell max} of every [[spec]] whose figure is CELL.area_um2
proc area::rows {limits} {
    set rows {}
    set text [read_file $limits]
    set starts [lmap match [regexp -all -inline -indices {\[\[[a-z]+\]\]|\[[a-z.]+\]} $text] {lindex $match 0}]
    lappend starts [string length $text]
    for {set i 0} {$i < [llength $starts] - 1} {incr i} {
        set block [string range $text [lindex $starts $i] [expr {[lindex $starts [expr {$i + 1}]] - 1}]]
        if {![string match {\[\[spec\]\]*} $block]} continue
        if {![regexp -line {^figure\s*=\s*"([^"]*)"\s*$} $block -> figure]} {
            error "$limits: a spec row has no figure"
        }
        if {![regexp {^(\S+)\.area_um2$} $figure -> cell]} continue
        if {![regexp -line {^name\s*=\s*"([^"]+)"\s*$} $block -> name]} {
            error "$limits: the area row of $cell has no name"
        }
        if {![regexp -line {^max\s*=\s*(\S+)\s*$} $block -> max] || ![string is double -strict $max]} {
            error "$limits: area row $name has no numeric max"
        }
        lappend rows [list $name $cell $max]
    }
    if {![llength $rows]} {
        error "$limits: no area rows found"
    }
    return $rows
}

# Each built cell's area row: {name cell area max pass}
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
