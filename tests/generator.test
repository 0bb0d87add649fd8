# Tests of the generator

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
foreach file {common/common.tcl tech/rules.tcl tech/template.tcl gen/netlist.tcl gen/place.tcl gen/route.tcl gen/draw.tcl} {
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
rules::load
draw::load_rules

proc device {name type w args} {
    dict merge [dict create name $name type $type w $w l 0.13 ng 1 gate A drain Y \
        source [expr {$type eq "n" ? "VSS" : "VDD"}]] $args
}

proc fingers {device} {
    lassign [place::fold_limits] n_limit p_limit
    lmap finger [place::fold [list $device] $n_limit $p_limit] {dict get $finger w}
}

# diffusion breaks in a placement
proc breaks {columns} {
    set count 0
    foreach band {n p} {
        foreach slot [place::band $columns $band] {
            if {[dict get $slot kind] eq "break"} {
                incr count
            }
        }
    }
    return $count
}

proc cell {name} {
    global cases root
    set path [file join $cases $name.spice]
    if {![file exists $path]} {
        set path [file join $root cells $name.spice]
    }
    set cell [netlist::read $path]
    set width [draw::logic [dict get $cell name] [dict get $cell devices] [dict get $cell ports]]
    return [list $width [dict get $cell ports]]
}

test gen-fold-limits {the fold limits leave both channel tracks free for gate contacts} -body {
    place::fold_limits
} -result {0.77 1.16}

test gen-fold-n-at {an n device at its limit stays one finger} -body {
    fingers [device XN0 n 0.77]
} -result {0.77}

test gen-fold-n-over {an n device just over its limit folds in two} -body {
    fingers [device XN0 n 0.78]
} -result {0.39 0.39}

test gen-fold-p-at {a p device at its limit stays one finger} -body {
    fingers [device XP0 p 1.16]
} -result {1.16}

test gen-fold-p-over {a p device just over its limit folds in two} -body {
    fingers [device XP0 p 1.17]
} -result {0.585 0.585}

test gen-fold-uneven {a width that does not split evenly on the grid folds into near-equal fingers} -body {
    fingers [device XN0 n 1.60]
} -result {0.535 0.535 0.53}

test gen-fold-off-grid {a width off the 5 nm grid fails} -body {
    place::fold [list [device XP0 p 2.763]] 0.82 1.38
} -returnCodes error -match glob -result {XP0: width 2.763 is off the 5 nm grid}

test gen-order-nand2 {the NAND2 columns share diffusion in both bands} -body {
    set cell [netlist::read [file join $cases gen_nand2.spice]]
    set columns [lindex [place::order [dict get $cell devices] [list draw::placement_width [dict get $cell ports]]] 0]
    list [llength $columns] [breaks $columns]
} -result {2 0}

test gen-order-twelve {twelve folded columns order within the step bound, with no break} -body {
    set cell [netlist::read [file join $cases gen_nand6.spice]]
    lassign [place::fold_limits] n_limit p_limit
    set folded [place::fold [dict get $cell devices] $n_limit $p_limit]
    set columns [lindex [place::order $folded [list draw::placement_width [dict get $cell ports]]] 0]
    list [llength $columns] [breaks $columns] [expr {$place::steps <= $place::budget}]
} -result {12 0 1}

test gen-order-keep {the order search returns as many placements as asked for, best first} -body {
    set cell [netlist::read [file join $cases gen_nand2.spice]]
    set score [list draw::placement_width [dict get $cell ports]]
    set three [place::order [dict get $cell devices] $score 3]
    set one [place::order [dict get $cell devices] $score 1]
    set widths [lmap columns $three {{*}$score $columns}]
    list [llength $three] [llength $one] [expr {[lindex $three 0] eq [lindex $one 0]}] \
        [expr {$widths eq [lsort -real $widths]}]
} -result {3 1 1 1}

# routing, on the shape list
test gen-route-nand2 {a NAND2 routes with no open and no short} -body {
    lindex [cell gen_nand2] 0
} -result 1920

test gen-route-nor2 {a NOR2 routes with no open and no short} -body {
    lindex [cell gen_nor2] 0
} -result 1920

test gen-route-folded {a series node between folded devices is contacted twice and strapped} -body {
    cell gen_nand2_folded
    llength [lsearch -all -index 5 -exact [lsearch -all -inline -index 0 -exact $draw::shapes ndc] N0]
} -result 2

test gen-route-twelve {a six-input NAND with every device folded routes} -body {
    lindex [cell gen_nand6] 0
} -match glob -result {*}

# two columns with count nets across the cut between them
proc crowded {count} {
    set columns [list [dict create n [list [dict create gate G0 l 0.13] 0] p {}] \
        [dict create n [list [dict create gate G1 l 0.13] 0] p {}]]
    set contacts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend contacts [list n N$i 100 0 0 0] [list n N$i 3000 0 0 0]
    }
    draw::Crowded test $columns [dict create gates {1000 2000} contacts $contacts]
}

test gen-crowded-at {seven nets across one cut may still route} -body {
    crowded 7
} -result {}

test gen-crowded-over {eight nets across one cut cannot route, and are never tried} -body {
    crowded 8
} -result {test: 8 nets cross the cut after column 1, more than the 7 Metal1 tracks}

test gen-route-crowded {the folded NAND6 fails at once on its crowded middle cut} -body {
    cell gen_nand6
} -returnCodes error -match glob -result {gen_nand6: 11 nets cross the cut after column *, more than the 7 Metal1 tracks}

test gen-route-einvn {a three-state inverter, whose first placement left a pin under M1.d, routes} -body {
    lindex [cell gen_einvn] 0
} -result 2880

test gen-route-nand3-folded {a three-input NAND with folded n devices routes} -body {
    lindex [cell gen_nand3_folded] 0
} -match glob -result {*}

test gen-route-narrow {a keeper 0.15 um wide is drawn} -body {
    lindex [cell gen_keeper_narrow] 0
} -match glob -result {*}

test gen-route-unroutable {a netlist that cannot be routed fails with its nets' names} -setup {
    set saved [list $draw::widening $draw::tries]
    set draw::widening 0
    set draw::tries 1
} -body {
    cell gen_unroutable
} -cleanup {
    lassign $saved draw::widening draw::tries
} -returnCodes error -match regexp -result {^gen_unroutable: nets .*\mS\M.* could not be routed apart}

test gen-route-blocked {a net walled in by another net's fixed nodes fails with its name} -body {
    route::grid {0 {} 400 {} 800 {}} {420} {} {wire 80 via 145 gate 130} 180 410
    set a [route::id m1 0 0]
    set b [route::id m1 400 0]
    set c [route::id m1 800 0]
    route::run [dict create $b WALL] [dict create X [list [list $a] [list $c]] WALL [list [list $b]]]
} -returnCodes error -result {net X could not be routed (no way to m1 800 0)}

# uncontacted slot beside a gate pad
test gen-pad-gap {two gates with a pad between keep Gat.b across a slot with no contact} -body {
    cell gen_series2
    set poly [lsearch -all -inline -index 0 -exact $draw::shapes poly]
    set least ""
    foreach a $poly {
        foreach b $poly {
            if {[lindex $a 5] eq [lindex $b 5]} continue
            set d [draw::distance {*}[lrange $a 1 4] {*}[lrange $b 1 4]]
            if {$least eq "" || $d < $least} { set least $d }
        }
    }
    set contacted [expr {2 * [draw::R Cnt.f] + [draw::R Cnt.a]}]
    set gates [lsort -integer -unique [lmap item [lsearch -all -inline -index 0 -exact $draw::shapes poly] {
        if {[lindex $item 3] - [lindex $item 1] != [draw::R Gat.a]} continue
        lindex $item 1
    }]]
    set slot [expr {[lindex $gates 1] - [lindex $gates 0] - [draw::R Gat.a]}]
    list [expr {$least >= [draw::R Gat.b]}] [expr {$slot < $contacted}]
} -result {1 1}

# A tap's pSD stops short of its n tie, so a neighbour's implant must not
# reach past the side of the cell.
test gen-psd-margin {p diffusion keeps pSD.c from both sides of the cell} -body {
    set found {}
    foreach name {gen_long gen_nand2 gen_nor2} {
        set width [lindex [cell $name] 0]
        set least ""
        foreach item [lsearch -all -inline -index 0 -exact $draw::shapes pdiff] {
            lassign $item - x0 y0 x1 y1
            foreach gap [list $x0 [expr {$width - $x1}]] {
                if {$least eq "" || $gap < $least} { set least $gap }
            }
        }
        lappend found [expr {$least >= [draw::R pSD.c]}]
    }
    set found
} -result {1 1 1}

# room for a block Via1 pad
proc pad_clear {layer x y dx dy pin} {
    set space [expr {$layer eq "m1" ? [draw::R M1.b] : [draw::R M2.b]}]
    foreach item [lsearch -all -inline -index 0 -exact $draw::shapes $layer] {
        lassign $item - x0 y0 x1 y1 net
        if {$net eq $pin} continue
        if {[draw::distance [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}] $x0 $y0 $x1 $y1] < $space} {
            return 0
        }
    }
    return 1
}

test gen-pin-access {every pin crossing takes a Via1 of the block's router} -body {
    set long [expr {[draw::R V1.a] / 2 + [draw::R V1.c1]}]
    set short [expr {[draw::R V1.a] / 2 + [draw::R V1.c]}]
    set blocked {}
    foreach name {gen_nand2 gen_nor2 gen_einvn camux_mux2_1} {
        cell $name
        dict for {pin points} $draw::points {
            foreach point $points {
                lassign $point x y
                foreach layer {m1 m2} {
                    if {![pad_clear $layer $x $y $long $short $pin] && ![pad_clear $layer $x $y $short $long $pin]} {
                        lappend blocked "$name $pin $x $y $layer"
                    }
                }
            }
        }
    }
    set blocked
} -result {}

test gen-spread {a slot widened by an odd 5 nm step keeps its shared diffusion whole} -body {
    set cell [netlist::read [file join $cases gen_series2.spice]]
    set columns [lindex [place::order [dict get $cell devices] [list draw::placement_width [dict get $cell ports]]] 0]
    set spread 195
    set narrow [draw::geometry $columns [dict get $cell ports]]
    set wide [draw::geometry $columns [dict get $cell ports] $spread]
    # the one inner slot is shared in both bands, so each band is one piece
    set pieces {}
    foreach band {n p} {
        set mine [lsort -integer -index 1 [lsearch -all -inline -index 0 -exact [dict get $wide pieces] $band]]
        lappend pieces [expr {[lindex $mine 0 2] >= [lindex $mine 1 1]}]
    }
    list [expr {[dict get $wide right] - [dict get $narrow right]}] $pieces
} -result {195 {1 1}}

test gen-long-channel {a long channel is drawn as long as the schematic asks} -body {
    cell gen_long
    lsort -integer -unique [lmap item [lsearch -all -inline -index 0 -exact $draw::shapes poly] {
        if {[lindex $item 5] ne "A"} continue
        expr {[lindex $item 3] - [lindex $item 1]}
    }]
} -result {300 500}

test gen-cut-short {a finger too short for a contact clear of the channel fails} -body {
    draw::CutRange n Y 200
} -returnCodes error -match glob -result {net Y: a 200 nm finger leaves no room*}

test gen-cut-supply {a supply contact gives up every band track but the one by its rail} -body {
    list [draw::CutRange n VSS 740] [draw::CutRange p VDD 1120]
} -result {{340 555} {2805 2990}}

# checks on the shape list
proc routed_nand2 {} {
    cell gen_nand2
    return $draw::shapes
}

test gen-check-open {a net cut in two is an open} -body {
    set shapes [routed_nand2]
    # keep only the Metal1 over Y's diffusion contacts, so its bands part
    set contacts [lsearch -all -inline -index 5 -exact [concat [lsearch -all -inline -index 0 -exact $shapes ndc] \
        [lsearch -all -inline -index 0 -exact $shapes pdc]] Y]
    set draw::shapes [lmap item $shapes {
        if {[lindex $item 5] eq "Y" && [lindex $item 0] in {m1 m2 v1}} {
            set over 0
            foreach contact $contacts {
                if {[draw::Touch $item $contact]} { set over 1 }
            }
            if {!$over} continue
        }
        set item
    }]
    draw::check gen_nand2 {A B Y VDD VSS}
} -returnCodes error -match glob -result {gen_nand2: net Y is open*}

test gen-check-short {two nets that touch are a short} -body {
    set shapes [routed_nand2]
    set wire [lindex [lsearch -all -inline -index 5 -exact [lsearch -all -inline -index 0 -exact $shapes m1] Y] 0]
    lset wire 5 A
    set draw::shapes [linsert $shapes end $wire]
    draw::check gen_nand2 {A B Y VDD VSS}
} -returnCodes error -match glob -result {gen_nand2: short between *}

# two lone wires of two nets, gap nm apart
proc beside {gap} {
    set draw::shapes [list [list m1 0 0 400 160 A] [list m1 0 [expr {160 + $gap}] 400 [expr {320 + $gap}] Y]]
    draw::check pair {A Y}
}

test gen-check-space-at {Metal1 of two nets exactly M1.b apart passes} -body {
    beside 180
} -result {}

test gen-check-space-under {Metal1 of two nets 5 nm under M1.b apart fails} -body {
    beside 175
} -returnCodes error -match glob -result {pair: m1 of A and Y closer than its spacing*}

test gen-merge {merged rectangles cover the same area and do not overlap} -body {
    set rects {{0 0 100 50} {50 20 200 80} {0 0 100 50} {300 0 400 10}}
    set merged [draw::merge $rects]
    set overlap 0
    foreach a $merged {
        foreach b $merged {
            if {$a eq $b} continue
            lassign $a ax0 ay0 ax1 ay1
            lassign $b bx0 by0 bx1 by1
            if {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1} { set overlap 1 }
        }
    }
    list [draw::Area [lmap r $rects {linsert $r 0 m1}]] [draw::Area [lmap r $merged {linsert $r 0 m1}]] $overlap
} -result {13500 13500 0}

# LEF class and pin directions
test gen-lef-kind {a tap-kind cell without tap in its name, and a three-state pin} -setup {
    source [file join $root gen magic.tcl]
    set lef [file join $scratch kind.lef]
} -body {
    set draw::shapes {}
    draw::filler 2
    magic_out::write_lef $lef gen_well_2 960 $draw::shapes {VDD VSS} {kind tap}
    set tap [regexp -inline {CLASS [^;]*;} [common::read_file $lef LEF]]
    cell gen_nand2
    magic_out::write_lef $lef gen_nand2 1920 $draw::shapes {A B Y VDD VSS} {kind logic inputs {A B} tristate {Y}}
    list $tap [regexp -inline {PIN Y\s+DIRECTION [^;]*;} [common::read_file $lef LEF]]
} -result {{{CLASS CORE WELLTAP ;}} {{PIN Y
    DIRECTION OUTPUT TRISTATE ;}}}

# rules read at run time
proc generate {name json} {
    global root scratch
    set build [file join $scratch $name]
    file delete -force $build
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec env CAMUX_BUILD=$build CAMUX_CELLS=camux_inv_1 CAMUX_RULES_JSON=$json \
        magic -dnull -noconsole -rcfile $magicrc [file join $root gen generate.tcl] < /dev/null >& [file join $scratch $name.log]
    return [file join $build mag camux_inv_1.mag]
}

# n gate to the nearest n contact on its left, in um
proc contact_to_gate {mag} {
    set layer ""
    set gates {}
    set contacts {}
    foreach line [split [common::read_file $mag layout] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer eq "nmos"} { lappend gates $x0 }
            if {$layer eq "ndiffc"} { lappend contacts $x1 }
        }
    }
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
    set table [json::json2dict [common::read_file $kit "rule table"]]
    set change [json::json2dict [common::read_file [file join $cases gen_wider_contact_space.json] "rule change"]]
    set rules [dict merge [dict get $table drc_rules] [dict get $change drc_rules]]
    set pairs {}
    dict for {name value} $rules {
        lappend pairs $name [expr {[string is double -strict $value] ? $value : [json::write string $value]}]
    }
    set copy [file join $scratch wider_contact_space.json]
    common::write_file $copy "[json::write object drc_rules [json::write object {*}$pairs]]\n"
    return $copy
}

test gen-rules-move {a Cnt.f larger by 0.05 um moves the contact 0.05 um from the gate} -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set before [contact_to_gate [generate kit $kit]]
    set after [contact_to_gate [generate wider [wider_rules]]]
    list $before $after [format %.3f [expr {$after - $before}]]
} -result {0.11 0.16 0.050}

cleanupTests
