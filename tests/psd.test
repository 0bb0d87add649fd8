# Tests of every built cell's pSD at its edges, read from the GDS

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $here psd_edges.py]
source [file join $root common common.tcl]
source [file join $root tech template.tcl]
set scratch [file join [pwd] build tests psd]
file mkdir $scratch

# exit code and output of the checker
proc edges {args} {
    global script
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so the klayout module cannot be found"
    }
    set code [catch {exec $::env(PYTHON_EXE) $script {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# a case file drawn to GDS, then checked at the template's height and pSD edge
proc case {name width} {
    global cases scratch
    set gds [file join $scratch $name.gds]
    lassign [edges write [file join $cases $name.txt] $gds] status output
    if {$status} {
        return [list $status $output]
    }
    edges check $gds $name $width [template::get height] [template::get psd_y]
}

proc width {cell} {
    global root
    set lef [file join $root build lef $cell.lef]
    set text [common::read_file $lef "LEF of $cell"]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY} $text -> width]} {
        error "$lef has no SIZE"
    }
    return $width
}

test psd-built {every built cell meets the pSD edge rule} -body {
    set found {}
    foreach cell [dict keys [common::library [file join $root cells library.tcl]]] {
        lappend found [edges check [file join $root build gds $cell.gds] $cell [width $cell] \
            [template::get height] [template::get psd_y]]
    }
    set found
} -result [lmap cell {camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2} {
    list 0 "psd: $cell: clean"
}]

# The .mag must keep the band too: each saved view, loaded in a fresh Magic and written out
test psd-mag {every saved .mag writes a GDS that meets the pSD edge rule} -body {
    set cells [dict keys [common::library [file join $root cells library.tcl]]]
    set folder [file join $scratch mag]
    file delete -force $folder
    file mkdir $folder
    set lines {}
    foreach cell $cells {
        lappend lines "load [file join $root build mag $cell] -silent" "gds write [file join $folder $cell.gds]"
    }
    lappend lines "quit -noprompt"
    common::write_file [file join $folder write.tcl] [join $lines \n]\n
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec magic -dnull -noconsole -rcfile $magicrc [file join $folder write.tcl] < /dev/null >& [file join $folder magic.log]
    set found {}
    foreach cell $cells {
        lappend found [edges check [file join $folder $cell.gds] $cell [width $cell] \
            [template::get height] [template::get psd_y]]
    }
    set found
} -result [lmap cell {camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2} {
    list 0 "psd: $cell: clean"
}]

test psd-band {a full band passes} -body {
    case psd_band 1.44
} -result {0 {psd: psd_band: clean}}

test psd-hole {a closed hole with arms past both sides passes} -body {
    case psd_hole 0.96
} -result {0 {psd: psd_hole: clean}}

test psd-tab {a tab past the top edge fails} -body {
    case psd_tab 1.44
} -result {1 {psd: psd_tab: pSD passes the top edge, x 0.570 to 0.870, y 3.360 to 3.390}}

test psd-tab-5nm {a tab one grid step past the top edge fails} -body {
    case psd_tab_5nm 1.44
} -result {1 {psd: psd_tab_5nm: pSD passes the top edge, x 0.570 to 0.870, y 3.360 to 3.365}}

test psd-short {a band that stops short of the top fails at both sides} -body {
    case psd_short 0.96
} -result {1 {psd: psd_short: left edge has pSD at 1.400 to 2.640, not 1.400 to 3.360
psd: psd_short: right edge has pSD at 1.400 to 2.640, not 1.400 to 3.360}}

test psd-edge-late {a band one grid step late at one edge fails} -body {
    case psd_edge_late 1.44
} -result {1 {psd: psd_edge_late: left edge has pSD at 1.405 to 3.360, not 1.400 to 3.360}}

test psd-side-low {pSD past a side edge one grid step below the band fails} -body {
    case psd_side_low 1.44
} -result {1 {psd: psd_side_low: pSD past a side edge outside the band, y 1.395 to 1.400}}

test psd-bottom {pSD one grid step past the bottom edge fails} -body {
    case psd_bottom 0.96
} -result {1 {psd: psd_bottom: pSD passes the bottom edge, x 0.210 to 0.750, y -0.005 to 0.000}}

test psd-none {a cell with no pSD fails} -body {
    case psd_none 0.96
} -result {1 {psd: psd_none: no pSD at all}}

test psd-garbled-case {a case line that does not parse fails} -body {
    case psd_garbled 0.96
} -match glob -result {2 {psd: *psd_garbled.txt:2: cannot read 'box 0 1.40 wide 3.36'}}

test psd-missing-gds {a missing GDS fails} -body {
    edges check [file join $scratch no_such.gds] camux_inv_1 1.44 3.36 1.40
} -match glob -result {2 {psd: cannot read *no_such.gds*}}

test psd-missing-cell {a GDS without the cell fails} -body {
    edges write [file join $cases psd_band.txt] [file join $scratch band.gds]
    edges check [file join $scratch band.gds] camux_inv_1 1.44 3.36 1.40
} -match glob -result {2 {psd: *band.gds has no cell camux_inv_1}}

test psd-bad-size {a size that is not a number fails} -body {
    edges check [file join $scratch band.gds] psd_band wide 3.36 1.40
} -result {2 {psd: sizes must be numbers: wide 3.36 1.40}}

cleanupTests
