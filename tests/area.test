# Tests of char/area.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root common common.tcl]
source [file join $root char area.tcl]

# the built cells of signoff/camux.toml
proc built_cells {} {
    global root
    set text [common::read_file [file join $root signoff camux.toml] configuration]
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "signoff/camux.toml lists no cells"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} $list]
}

test area-committed {every built cell's committed LEF is within its area row} -body {
    set rows [area::check [file join $root signoff camux.limits.toml] [file join $root lef] [built_cells]]
    set failed [lsearch -all -inline -index 4 $rows 0]
    list [llength $rows] $failed
} -result {6 {}}

test area-at-limit {a cell exactly at its row passes} -body {
    area::check [file join $cases area_limits.toml] [file join $root lef] camux_fill_1
} -result {{area_fill_1 camux_fill_1 1.6128 1.6128 1}}

test area-past-limit {a cell 5 nm wider than its row fails} -body {
    area::check [file join $cases area_limits.toml] [file join $cases area_over] camux_fill_1
} -result {{area_fill_1 camux_fill_1 1.6296 1.6128 0}}

test area-missing-lef {a built cell with no LEF fails} -body {
    area::check [file join $cases area_limits.toml] [file join $cases area_over] {camux_fill_1 camux_inv_1}
} -returnCodes error -match glob -result {no LEF for camux_inv_1*}

test area-garbled-lef {a SIZE line that does not parse fails} -body {
    area::check [file join $cases area_limits.toml] [file join $cases area_garbled] camux_fill_1
} -returnCodes error -match glob -result {*has no SIZE for MACRO camux_fill_1}

test area-no-max {an area row with no max fails} -body {
    area::rows [file join $cases area_no_max.toml]
} -returnCodes error -match glob -result {*area row area_fill_1 has no numeric max}

test area-missing-limits {a missing limits file fails} -body {
    area::rows [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {*cannot be read}

cleanupTests
