# Tests of the generator: schematic reader, placement, and rules read at run time

package require tcltest 2.5
package require json
package require json::write
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests generator]
file mkdir $scratch
foreach file {tech/rules.tcl tech/template.tcl gen/netlist.tcl gen/place.tcl} {
    source [file join $root $file]
}

# schematic reader
test gen-read-inv {the inverter schematic reads with its ports and sizes} -body {
    set cell [netlist::read [file join $root cells camux_inv_1.spice]]
    list [dict get $cell name] [dict get $cell ports] \
        [lmap device [dict get $cell devices] {list [dict get $device type] [dict get $device w]}]
} -result {camux_inv_1 {A Y VDD VSS} {{n 0.74} {p 1.12}}}

test gen-read-garbled {a transistor line with too few nets fails} -body {
    netlist::read [file join $cases gen_garbled.spice]
} -returnCodes error -match glob -result {gen_garbled.spice:3: a transistor needs drain, gate, source, bulk and a model*}

test gen-read-unknown-model {an unknown device model fails with its name} -body {
    netlist::read [file join $cases gen_unknown_model.spice]
} -returnCodes error -match glob -result {*unknown device model 'sg13_hv_nmos'*}

test gen-read-no-ends {a .subckt with no .ends fails} -body {
    netlist::read [file join $cases gen_no_ends.spice]
} -returnCodes error -match glob -result {*has no .ends}

test gen-read-missing {a missing schematic fails} -body {
    netlist::read [file join $cases no_such_cell.spice]
} -returnCodes error -match glob -result {*cannot be read}

test gen-read-classes {net classes are kept from camux comment lines} -body {
    dict get [netlist::read [file join $cases gen_nand2.spice]] classes
} -result {n1 isolated}

# placement
test gen-fold {a device wider than its band folds into equal fingers} -body {
    set device [dict create name XP0 type p w 2.24 ng 1 gate A drain Y source VDD]
    lmap finger [place::fold [list $device] 0.82 1.38] {dict get $finger w}
} -result {1.12 1.12}

test gen-fold-grid {a width that does not split on the grid fails} -body {
    set device [dict create name XP0 type p w 2.765 ng 1 gate A drain Y source VDD]
    place::fold [list $device] 0.82 1.38
} -returnCodes error -match glob -result {*does not split into 3 fingers on the 5 nm grid}

test gen-order-nand2 {the NAND2 columns share diffusion in both rows} -body {
    set cell [netlist::read [file join $cases gen_nand2.spice]]
    lassign [place::order [place::pair [dict get $cell devices]]] columns flips
    place::breaks $columns $flips
} -result 0

# rules read at run time: a wider contact-to-gate spacing moves the contacts
proc generate {name json} {
    global root scratch
    set build [file join $scratch $name]
    file delete -force $build
    set env(CAMUX_BUILD) $build
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec env CAMUX_BUILD=$build CAMUX_CELLS=camux_inv_1 CAMUX_RULES_JSON=$json \
        magic -dnull -noconsole -rcfile $magicrc [file join $root gen generate.tcl] < /dev/null >& [file join $scratch $name.log]
    return [file join $build mag camux_inv_1.mag]
}

# x distance in um from the left edge of the n gate to the right edge of the
# n diffusion contact on its left, read from a .mag file (5 nm units)
proc contact_to_gate {mag} {
    set channel [open $mag]
    set layer ""
    set gates {}
    set contacts {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer eq "nmos"} { lappend gates $x0 }
            if {$layer eq "ndiffc"} { lappend contacts $x1 }
        }
    }
    close $channel
    if {[llength $gates] != 1 || ![llength $contacts]} {
        error "$mag: expected one nmos and an ndiffc, found [llength $gates] and [llength $contacts]"
    }
    set gate [lindex $gates 0]
    set best ""
    foreach x $contacts {
        if {$x <= $gate && ($best eq "" || $x > $best)} { set best $x }
    }
    return [expr {($gate - $best) * 0.005}]
}

proc wider_rules {} {
    global cases scratch
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set channel [open $kit]
    set table [json::json2dict [read $channel]]
    close $channel
    set channel [open [file join $cases gen_wider_contact_space.json]]
    set change [json::json2dict [read $channel]]
    close $channel
    set rules [dict merge [dict get $table drc_rules] [dict get $change drc_rules]]
    set pairs {}
    dict for {name value} $rules {
        lappend pairs $name [expr {[string is double -strict $value] ? $value : [json::write string $value]}]
    }
    set copy [file join $scratch wider_contact_space.json]
    set channel [open $copy w]
    puts $channel [json::write object drc_rules [json::write object {*}$pairs]]
    close $channel
    return $copy
}

test gen-rules-move {a Cnt.f larger by 0.05 um moves the contact 0.05 um from the gate} -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set before [contact_to_gate [generate kit $kit]]
    set after [contact_to_gate [generate wider [wider_rules]]]
    list $before $after [format %.3f [expr {$after - $before}]]
} -result {0.11 0.16 0.050}

cleanupTests
