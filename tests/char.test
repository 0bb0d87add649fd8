# Tests of char/

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch
source [file join $root common common.tcl]
foreach part {logic cells decks run liberty} {
    source [file join $root char $part.tcl]
}

# characteriser on the test cells at tt, in a folder of the test's own
proc characterise {name cells args} {
    global root cases scratch
    set out [file join $scratch $name camux_tt_1p20V_25C.lib]
    exec [info nameofexecutable] [file join $root char characterise.tcl] -corner tt -cells $cells \
        -out $out -library [file join $cases char_cells.tcl] \
        -netlists [file join $cases char_netlists] -lefs [file join $cases char_lef] \
        -work [file join $scratch $name work] -jobs 2 {*}$args 2>@1
    return $out
}

proc table_entry {lib cell related kind row column} {
    set library [char::liberty::read $lib]
    set cell_group [char::liberty::child $library cell $cell]
    foreach pin [char::liberty::children $cell_group pin] {
        foreach group [concat [char::liberty::children $pin timing] [char::liberty::children $pin internal_power]] {
            if {[lindex [char::liberty::attribute $group related_pin] 0] ne $related} continue
            set table [lindex [char::liberty::children $group $kind] 0]
            if {$table eq ""} continue
            set loads [char::liberty::numbers $table index_2]
            return [lindex [char::liberty::numbers $table values] [expr {$row * [llength $loads] + $column}]]
        }
    }
    error "no $kind from $related in $cell"
}

# failures
test char-read-1.0 {a Liberty file cut short fails} -body {
    char::liberty::read [file join $cases char_liberty_cut.lib]
} -returnCodes error -match glob -result {Liberty group * is cut short}

test char-read-1.1 {a Liberty file with a stray closing brace fails} -body {
    char::liberty::read [file join $cases char_liberty_stray.lib]
} -returnCodes error -match glob -result {*char_liberty_stray.lib has a \} that closes no group}

test char-read-1.3 {a Liberty file with a quote left open fails} -body {
    char::liberty::read [file join $cases char_liberty_quote.lib]
} -returnCodes error -match glob -result {*char_liberty_quote.lib has a quote that is not closed}

test char-read-1.2 {the small test library reads whole} -body {
    lindex [char::liberty::read [file join $cases char_small.lib]] 1
} -result char_small

test char-read-1.4 {a missing Liberty file fails} -body {
    char::liberty::read [file join $cases no_such.lib]
} -returnCodes error -match glob -result {no Liberty file: *no_such.lib cannot be read}

test char-fail-1.0 {an ngspice error fails the run} -body {
    characterise broken char_broken_1 -slews 0.05 -loads 0.005
} -returnCodes error -match glob -result {*ngspice error in *char_broken_1*ngspice.log*}

# The first wait at 50 ps and 1 fF is 0.41 ns, so the fifth try waits 6.5 ns and a sixth would wait 13 ns.
test char-settle-4.0 {an output that settles after the fourth doubling of the wait is characterised} -body {
    set lib [characterise slow4 char_slow4_1 -slews 0.05 -loads 0.001]
    expr {[table_entry $lib char_slow4_1 A cell_fall 0 0] > 0.5}
} -result 1

test char-settle-4.1 {an output that settles only after the fifth doubling fails the run} -body {
    characterise slow5 char_slow5_1 -slews 0.05 -loads 0.001
} -returnCodes error -match glob -result {*char_slow5_1: an output had not settled after 5 tries at slew 0.05 ns, load 0.001 pF*}

test char-fail-2.0 {a failed measurement fails the run} -body {
    characterise stuck char_stuck_1 -slews 0.05 -loads 0.005
} -returnCodes error -match glob -result {*a measurement failed in *char_stuck_1*}

test char-fail-3.0 {a stray line among the results fails} -body {
    char::run::read_points [file join $cases char_unparsed.txt] 1 2 [char::decks::columns Y]
} -returnCodes error -match glob -result {*unparsed result line*"stray 4.5E-15"}

test char-fail-3.1 {a result line with a value missing fails} -body {
    char::run::read_points [file join $cases char_blank.txt] 1 2 [char::decks::columns Y]
} -returnCodes error -match glob -result {*unparsed result line*point 0 1*}

test char-fail-3.2 {a point that never came fails} -setup {
    set path [file join $scratch short.txt]
    set text [common::read_file [file join $cases char_unparsed.txt] results]
    common::write_file $path [lindex [split $text \n] 0]\n
} -body {
    char::run::read_points $path 1 2 [char::decks::columns Y]
} -returnCodes error -match glob -result {*point 0 1 is missing*}

test char-fail-3.3 {a run that left no results fails} -body {
    char::run::read_points [file join $scratch no_results.txt] 1 2 [char::decks::columns Y]
} -returnCodes error -match glob -result {no results: *no_results.txt cannot be read}

# This ngspice has no OpenMP, so nothing but the setting itself shows the number of threads.
test char-run-1.0 {each worker's .spiceinit sets ngspice to one thread} -setup {
    set folder [file join $scratch spiceinit]
    char::run::prepare [dict create name spiceinit folder $folder deck "* empty\n.end\n"]
} -body {
    set text [common::read_file [file join $folder .spiceinit] "ngspice settings"]
    lindex [regexp -all -inline -line -nocase {^\s*set\s+num_threads\s*=\s*(\S+)\s*$} $text] end
} -result 1

test char-run-1.1 {a missing .spiceinit of the kit fails} -setup {
    set kit $char::run::spiceinit
    set char::run::spiceinit [file join $scratch no_such_spiceinit]
} -body {
    char::run::prepare [dict create name spiceinit folder [file join $scratch spiceinit] deck ""]
} -cleanup {
    set char::run::spiceinit $kit
} -returnCodes error -match glob -result {no ngspice settings of the kit: *no_such_spiceinit cannot be read}

test char-fail-4.0 {a missing netlist fails} -body {
    characterise nonetlist char_inv_1 -netlists [file join $cases char_lef]
} -returnCodes error -match glob -result {*no netlist for char_inv_1*}

test char-fail-4.1 {a missing LEF fails} -body {
    characterise nolef char_inv_1 -lefs [file join $cases char_netlists]
} -returnCodes error -match glob -result {*no LEF for char_inv_1*}

test char-fail-4.2 {a missing cell list fails} -body {
    characterise nolist char_inv_1 -library [file join $cases no_such_cells.tcl]
} -returnCodes error -match glob -result {*no cell list: *no_such_cells.tcl cannot be read*}

test char-fail-5.0 {a file name that does not state the corner fails} -body {
    exec [info nameofexecutable] [file join $root char characterise.tcl] -corner ss -cells char_inv_1 \
        -out [file join $scratch camux_tt_1p20V_25C.lib] -library [file join $cases char_cells.tcl] 2>@1
} -returnCodes error -match glob -result {*-out must be camux_ss_1p08V_125C.lib*}

test char-fail-5.1 {an unknown option fails with the usage} -body {
    characterise unknown char_inv_1 -colour red
} -returnCodes error -match glob -result "characterise: unknown option -colour\nusage: characterise.tcl *"

# Verilog
test char-verilog-1.0 {each specify delay is the Liberty entry at the stated point} -setup {
    set folder [file join $scratch verilog]
    exec [info nameofexecutable] [file join $root char verilog.tcl] \
        -lib [file join $cases char_small.lib] -out $folder
} -body {
    set text [common::read_file [file join $folder char_nand2_1.v] "Verilog model"]
    regexp {index_1 entry (\d+)\).*index_2 entry (\d+)\)} $text -> row column
    set lib [file join $cases char_small.lib]
    set found {}
    foreach {- related rise fall} [regexp -all -inline {\((\w+) => Y\) = \(([^,]+), ([^)]+)\);} $text] {
        # the case file holds 0.<table><row><column> at each entry
        set base [dict get {A {1 2} B {3 4}} $related]
        set at [list [expr {$row - 1}] [expr {$column - 1}]]
        lappend found $related \
            [expr {$rise == "0.[lindex $base 0][join $at {}]" && $rise == [table_entry $lib char_nand2_1 $related cell_rise {*}$at]}] \
            [expr {$fall == "0.[lindex $base 1][join $at {}]" && $fall == [table_entry $lib char_nand2_1 $related cell_fall {*}$at]}]
    }
    set found
} -result {A 1 1 B 1 1}

test char-verilog-1.1 {the first line names the command} -body {
    set line [lindex [split [common::read_file [file join $scratch verilog char_nand2_1.v] "Verilog model"] \n] 0]
    string match "// Made by: tclsh char/verilog.tcl -lib *char_small.lib -out *" $line
} -result 1

test char-verilog-1.2 {the function is the Liberty function} -body {
    regexp -inline {assign Y = [^;]*;} [common::read_file [file join $scratch verilog char_nand2_1.v] "Verilog model"]
} -result {{assign Y = ~(A & B);}}

# A missing iverilog fails here too.
test char-verilog-1.3 {a written model compiles in Icarus Verilog} -setup {
    set folder [file join $scratch verilog_compiled]
    exec [info nameofexecutable] [file join $root char verilog.tcl] \
        -lib [file join $cases char_small.lib] -out $folder -cells char_nand2_1
} -body {
    exec iverilog -o /dev/null [file join $folder char_nand2_1.v] 2>@1
} -result {}

test char-verilog-1.4 {a missing Liberty file fails} -body {
    exec [info nameofexecutable] [file join $root char verilog.tcl] \
        -lib [file join $cases no_such.lib] -out [file join $scratch verilog_missing] 2>@1
} -returnCodes error -match glob -result {verilog: no Liberty file: *no_such.lib cannot be read*}

# plain ngspice runs, written apart from char/
proc plain_deck {name text} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force $char::run::spiceinit [file join $folder .spiceinit]
    common::write_file [file join $folder plain.sp] $text\n
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set log [exec ngspice -b plain.sp 2>@1]
    cd $here
    return $log
}

# the numbers that follow "NAME =" in a log
proc plain_values {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(.*)$" $log -> values]} {
        error "a plain run gave no $name"
    }
    set found {}
    foreach word $values {
        if {![string is double -strict $word]} break
        lappend found [expr {double($word)}]
    }
    return $found
}

proc plain_header {cell} {
    global cases
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    return "* $cell in a plain run
.lib \"$models/cornerMOSlv.lib\" mos_tt
.temp 25
.include \"[file join $cases char_netlists $cell.spice]\""
}

# The first instance of char_skew_1 drives 20 fF and the second 5 fF, both from an input with
# 83.3 ps edges (a 50 ps slew from 20% to 80%). Trapezoidal ringing makes a current at one
# instant unreliable, so standing currents are taken as means.
proc plain_run {} {
    set log [plain_deck plain "[plain_header char_skew_1]
x1 in out supply 0 char_skew_1
vsupply supply 0 1.2
vin in 0 pulse(0 1.2 100p 83.333p 83.333p 2n 5n)
cout out 0 20f
x2 in2 out2 supply2 0 char_skew_1
vsupply2 supply2 0 1.2
vin2 in2 0 pulse(0 1.2 100p 83.333p 83.333p 2n 5n)
cout2 out2 0 5f
.tran 0.5p 4.5n
.meas tran plain_fall trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1
.meas tran plain_rise trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1
.meas tran supply_charge integ i(vsupply) from=50p to=4.4n
.meas tran input_charge integ i(vin2) from=50p to=2n
.meas tran low_supply avg i(vsupply) from=10p to=90p
.meas tran high_supply avg i(vsupply) from=1.5n to=2n
.meas tran high_input avg i(vin) from=1.5n to=2n
.end"]
    set found {}
    foreach name {plain_rise plain_fall supply_charge input_charge low_supply high_supply high_input} {
        dict set found $name [lindex [plain_values $log $name] 0]
    }
    return $found
}

set skew_lib [characterise skew char_skew_1 -slews 0.05 -loads {0.005 0.02}]
set plain [plain_run]

# A narrow pull-up makes rise at least 1.5 times fall here, so the comparison below fails if
# rise and fall were swapped, as it does for a factor of 2.
test char-delay-1.0 {delays agree with a plain transient of the same cell} -body {
    set rise [expr {[table_entry $skew_lib char_skew_1 A cell_rise 0 1] * 1e-9}]
    set fall [expr {[table_entry $skew_lib char_skew_1 A cell_fall 0 1] * 1e-9}]
    set plain_rise [dict get $plain plain_rise]
    set plain_fall [dict get $plain plain_fall]
    list [expr {$plain_rise > 1.5 * $plain_fall}] \
        [expr {abs($rise - $plain_rise) < 0.03 * $plain_rise}] \
        [expr {abs($fall - $plain_fall) < 0.03 * $plain_fall}]
} -result {1 1 1}

test char-delay-1.1 {the Liberty's first line names the command} -body {
    set line [lindex [split [common::read_file $skew_lib Liberty] \n] 0]
    string match "/\* Made by: tclsh char/characterise.tcl -corner tt -cells char_skew_1 *" $line
} -result 1

# Over a whole cycle the supply gives the load's CV2 and the cell's internal energy, and
# leakage over 4.4 ns is under 0.01 fJ.
test char-energy-1.0 {rise plus fall energy is the supply's over a cycle, less the load's CV2} -body {
    set table [expr {([table_entry $skew_lib char_skew_1 A rise_power 0 1] + \
        [table_entry $skew_lib char_skew_1 A fall_power 0 1]) * 1e-12}]
    set supply [expr {-1.2 * [dict get $plain supply_charge] - 20e-15 * 1.2 * 1.2}]
    expr {abs($table - $supply) < 0.03 * $supply}
} -result 1

test char-energy-1.1 {the library comment states how energy is split between rise and fall} -body {
    lindex [char::liberty::attribute [char::liberty::read $skew_lib] comment] 0
} -match glob -result {*The internal energy of an edge is the mean of the energy that VDD gives and the charge that VSS takes times VDD, less half the load's C?V^2 where the output moves.*}

test char-capacitance-1.0 {rise capacitance is the input's charge over the swing} -body {
    set library [char::liberty::read $skew_lib]
    set pin [char::liberty::child [char::liberty::child $library cell char_skew_1] pin A]
    set stated [expr {[lindex [char::liberty::attribute $pin rise_capacitance] 0] * 1e-12}]
    set plain_farads [expr {abs([dict get $plain input_charge]) / 1.2}]
    expr {abs($stated - $plain_farads) < 0.03 * $plain_farads}
} -result 1

test char-leakage-1.0 {leakage of each state is its supply and input power} -body {
    set library [char::liberty::read $skew_lib]
    set stated {}
    foreach group [char::liberty::children [char::liberty::child $library cell char_skew_1] leakage_power] {
        dict set stated [lindex [char::liberty::attribute $group when] 0] \
            [expr {[lindex [char::liberty::attribute $group value] 0] * 1e-12}]
    }
    set low [expr {-1.2 * [dict get $plain low_supply]}]
    set high [expr {-1.2 * ([dict get $plain high_supply] + [dict get $plain high_input])}]
    list [expr {abs([dict get $stated !A] - $low) < 0.1 * $low}] \
        [expr {abs([dict get $stated A] - $high) < 0.1 * $high}]
} -result {1 1}

# functions
test char-logic-1.0 {the function reader keeps Liberty's precedence} -body {
    set tree [char::logic::parse {A B + !C ^ D'}]
    lmap state [char::logic::states {A B C D}] {char::logic::value $tree $state}
} -result {0 1 1 0 0 1 1 0 0 1 1 0 1 1 1 1}

test char-corner-1.0 {corners come from the locked limits file} -body {
    set corner [char::cells::corner [file join $root signoff camux.limits.toml] ss]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [char::cells::library_name $corner]
} -result {ss 1.08 125 camux_ss_1p08V_125C}

# worst and mean over side states
source [file join $root char characterise.tcl]

test char-combine-1.0 {the slowest side state is taken entry by entry, in both orders} -body {
    set first [dict create cell_rise {{1.0 3.0}}]
    set second [dict create cell_rise {{2.0 2.5}}]
    list [char::Combine [list $first $second] cell_rise max] [char::Combine [list $second $first] cell_rise max]
} -result {{{2.0 3.0}} {{2.0 3.0}}}

test char-combine-1.1 {energy is the mean of the side states} -body {
    char::Combine [list [dict create rise_power {{1.0 4.0}}] [dict create rise_power {{3.0 2.0}}]] rise_power mean
} -result {{2.0 3.0}}

# side states and arcs
proc arc_summary {arcs} {
    lmap arc $arcs {
        set found [list [dict get $arc related]]
        foreach key {type sense when sdf_cond} {
            if {[dict exists $arc $key]} {
                lappend found [dict get $arc $key]
            }
        }
        lappend found [lsort -stride 2 -index 0 [dict get $arc tables]]
    }
}

proc logic_state {sense rise fall} {
    dict create kind logic sense $sense cell_rise $rise rise_transition {{0.1 0.1}} cell_fall $fall \
        fall_transition {{0.1 0.1}} rise_power $rise fall_power $fall
}

test char-sides-1.0 {an enable pin drives or releases its output in each side state, and the data pin switches it} -body {
    set functions [dict create Z [char::logic::parse A]]
    set enables [dict create Z [char::logic::parse TE_B]]
    list [char::side_states cell TE_B {A TE_B} Z $functions $enables] \
        [char::side_states cell A {A TE_B} Z $functions $enables]
} -result {{{{A 0} three_state {Z 0} 0} {{A 1} three_state {Z 1} 0}} {{{TE_B 0} logic {Z {1 0}} {}}}}

test char-sides-1.1 {a pin that both switches and enables outputs fails} -body {
    set functions [dict create Y [char::logic::parse EN] Z [char::logic::parse A]]
    char::side_states cell EN {A EN} {Y Z} $functions [dict create Z [char::logic::parse !EN]]
} -returnCodes error -result {cell: with !A, EN both switches and enables outputs, which is not characterised yet}

test char-sides-1.2 {a pin that enables one output as it disables another fails} -body {
    set functions [dict create Y [char::logic::parse A] Z [char::logic::parse A]]
    set enables [dict create Y [char::logic::parse EN] Z [char::logic::parse !EN]]
    char::side_states cell EN {A EN} {Y Z} $functions $enables
} -returnCodes error -result {cell: with !A, EN enables some outputs as it disables others, which is not characterised yet}

# Enabled towards 1 is cell_rise, and disabled from 0 (0Z) is the disable arc's cell_rise.
test char-arcs-1.0 {three-state arcs and energy take each edge from the side state that makes it, in both orders} -body {
    set high [dict create kind three_state sense positive level 1 enable_delay {{0.31}} enable_slew {{0.32}} \
        disable_delay {{0.33}} energy {{0.34}}]
    set low [dict create kind three_state sense positive level 0 enable_delay {{0.41}} enable_slew {{0.42}} \
        disable_delay {{0.43}} energy {{0.44}}]
    set found {}
    foreach order [list [list $high $low] [list $low $high]] {
        lassign [char::Arcs Z EN $order {}] arcs powers
        lappend found [list [arc_summary $arcs] [arc_summary $powers]]
    }
    list [expr {[lindex $found 0] eq [lindex $found 1]}] {*}[lindex $found 0]
} -result {1 {{EN three_state_enable positive_unate {cell_fall {{0.41}} cell_rise {{0.31}} fall_transition {{0.42}} rise_transition {{0.32}}}} {EN three_state_disable negative_unate {cell_fall {{0.33}} cell_rise {{0.43}} fall_transition 0 rise_transition 0}}} {{EN {fall_power 0.44 rise_power 0.34}}}}

test char-arcs-1.1 {a pin of both senses gets a when per sense, and each arc the slowest of its own side states, in both orders} -body {
    set first [logic_state positive {{0.2 0.9}} {{0.6 0.1}}]
    set second [logic_state positive {{0.5 0.3}} {{0.2 0.4}}]
    set other [logic_state negative {{0.7 0.7}} {{0.8 0.8}}]
    set sides [dict create {X S logic positive} {{A0 0 A1 1} {A0 1 A1 1}} {X S logic negative} {{A0 1 A1 0}}]
    set found {}
    foreach order [list [list $first $second $other] [list $other $second $first]] {
        lassign [char::Arcs X S $order $sides] arcs
        lappend found [lmap arc [arc_summary $arcs] {lreplace $arc end end [dict remove [lindex $arc end] rise_transition fall_transition]}]
    }
    list [expr {[lindex $found 0] eq [lindex $found 1]}] {*}[lindex $found 0]
} -result {1 {S combinational negative_unate A0&!A1 {A0 == 1'b1 && A1 == 1'b0} {cell_fall {{0.8 0.8}} cell_rise {{0.7 0.7}}}} {S combinational positive_unate (!A0&A1)|(A0&A1) {(A0 == 1'b0 && A1 == 1'b1) || (A0 == 1'b1 && A1 == 1'b1)} {cell_fall {{0.6 0.4}} cell_rise {{0.5 0.9}}}}}

test char-arcs-1.2 {energy is the mean of a group, and internal power has a when but no sdf_cond} -body {
    set sides [dict create {X S logic positive} {{A0 0 A1 1}} {X S logic negative} {{A0 1 A1 0}}]
    set states [list [logic_state positive {{1.0 4.0}} {{2.0 2.0}}] [logic_state positive {{3.0 2.0}} {{4.0 4.0}}] \
        [logic_state negative {{5.0 5.0}} {{6.0 6.0}}]]
    arc_summary [lindex [char::Arcs X S $states $sides] 1]
} -result {{S A0&!A1 {fall_power {{6.0 6.0}} rise_power {{5.0 5.0}}}} {S !A0&A1 {fall_power {{3.0 3.0}} rise_power {{2.0 3.0}}}}}

test char-arcs-1.3 {a pin of one sense needs no when} -body {
    set states [list [logic_state positive {{1.0}} {{1.0}}] [logic_state positive {{2.0}} {{2.0}}]]
    lmap arc [lindex [char::Arcs X A0 $states {}] 0] {dict exists $arc when}
} -result 0

test char-floating-1.0 {a floating output that its hold feeds with just over 1 uA, either way, is driven} -body {
    list [catch {char::check_floating cell {A 0} Z 0 1.01e-6 folder}] \
        [catch {char::check_floating cell {A 0} Z 1.2 -1.01e-6 folder}] \
        [catch {char::check_floating cell {A 0} Z 0 0.99e-6 folder}]
} -result {1 1 0}

# cell list, plan and result faults of three-state cells
proc plan_for {cell changes} {
    global root cases scratch
    set library [common::library [file join $cases char_cells.tcl]]
    set entry [dict merge [char::cells::entry $library $cell] $changes]
    set options [char::options [list -corner tt -cells $cell -out $cell.lib \
        -netlists [file join $cases char_netlists] -work [file join $scratch plan]]]
    set corner [char::cells::corner [file join $root signoff camux.limits.toml] tt]
    char::plan $cell $entry $options $corner test
}

test char-fail-6.0 {an output that its three_state never lets float fails} -body {
    plan_for char_einv_1 {three_state {Z 0}}
} -returnCodes error -result {char_einv_1: by its three_state, Z never floats}

test char-fail-6.1 {a three_state that reads no input fails} -body {
    plan_for char_einv_1 {three_state {Z !OE}}
} -returnCodes error -result {char_einv_1: the three_state of Z reads OE, which is no input}

test char-fail-6.2 {a three-state output with no three_state fails} -body {
    char::cells::entry {cell {kind logic inputs A tristate Z function {Z A}}} cell
} -returnCodes error -result {cell has no three_state for its three-state output Z}

test char-fail-6.3 {a three-state result line with a value missing fails} -body {
    char::run::read_points [file join $cases char_three_state_garbled.txt] 1 2 [char::decks::three_state_columns Z]
} -returnCodes error -match glob -result {*unparsed result line*point 0 1*}

test char-fail-6.4 {a leakage line without the current of its hold fails} -body {
    char::run::read_states [file join $cases char_states_garbled.txt] 3 {power Z fed(Z)}
} -returnCodes error -match glob -result {*unparsed result line*state 2*}

test char-fail-7.0 {a floating output that the cell feeds just past the limit fails} -body {
    characterise fed char_fed_1 -slews 0.05 -loads 0.005
} -returnCodes error -match glob -result {*char_fed_1: in state !A&!EN Z should float, yet held at 0.0 V it takes 1.04e-06 A*}

test char-fail-7.1 {an output that is never released fails} -body {
    characterise held char_held_1 -slews 0.05 -loads 0.005
} -returnCodes error -match glob -result {*char_held_1*ngspice.log: Error: z still drives 2.7* A into its hold at 0.6 V at the end of the run, more than 0.1 of the 2.7* A it drove while enabled (slew 5E-11 s, load 5E-15 F)*}

# A resistor from Z to VDD leaves a disabled Z that was driving 1 with a share of its current.
test char-fail-7.2 {an output left with 10.9% of its enabled current fails} -body {
    characterise clinging char_clinging_1 -slews 0.05 -loads 0.005
} -returnCodes error -match glob -result {*char_clinging_1*ngspice.log: Error: z still drives 3.3* A into its hold at 0.6 V at the end of the run, more than 0.1 of the 3.06* A it drove while enabled*}

# The resistor feeds the floating Z too, so the run goes on to fail on its leakage.
test char-fail-7.3 {an output left with 9.1% of its enabled current passes, and fails only on its leakage} -body {
    characterise releasing char_releasing_1 -slews 0.05 -loads 0.005
} -returnCodes error -match glob -result {*char_releasing_1: in state !A&!EN Z should float, yet held at 0.0 V it takes 5.4*e-06 A*}

test char-fail-7.4 {an output that drives no more than 1 uA into its hold while enabled fails} -body {
    characterise weak char_weak_1 -slews 0.05 -loads 0.001
} -returnCodes error -match glob -result {*char_weak_1*ngspice.log: Error: z drives 9.7* A into its hold at 0.6 V while enabled, no more than the 1e-6 A of a floating output (slew 5E-11 s, load 1E-15 F)*}

# load index of three-state outputs, on a cell with a plain output Y and a three-state output Z
proc written {name capacitance} {
    global scratch
    set tables {cell_rise {{0.1 0.2}} rise_transition {{0.1 0.2}} cell_fall {{0.3 0.4}} fall_transition {{0.3 0.4}}}
    set arc [dict create related A type combinational sense positive_unate tables $tables]
    set power [dict create related A tables {rise_power {{1.0 2.0}} fall_power {{3.0 4.0}}}]
    set plain [dict create function A loads {0.001 0.01} arcs [list $arc] powers [list $power]]
    set three_state [dict merge $plain [dict create three_state EN]]
    if {$capacitance ne ""} {
        dict set three_state capacitance $capacitance
    }
    set cell [dict create kind logic area 1 leakage {} leakage_mean 0 supplies {VDD power VSS ground} \
        inputs {A {0.001 0.001} EN {0.001 0.001}} outputs [dict create Y $plain Z $three_state]]
    set path [file join $scratch written $name.lib]
    char::liberty::write $path [dict create name $name command test corner {process tt vdd 1.2 temp 25} \
        slews {0.04 0.08} loads {0.001 0.01} released 0.1 cells [dict create char_written_1 $cell]]
    return $path
}

# index_2 of each table of a pin by kind, and its max_capacitance
proc written_loads {path pin} {
    set library [char::liberty::read $path]
    set group [char::liberty::child [char::liberty::child $library cell char_written_1] pin $pin]
    set found {}
    foreach child [concat [char::liberty::children $group timing] [char::liberty::children $group internal_power]] {
        foreach table [lindex $child 3] {
            dict set found [lindex $table 0] [char::liberty::numbers $table index_2]
        }
    }
    dict set found max_capacitance [lindex [char::liberty::attribute $group max_capacitance] 0]
    return $found
}

test char-index-1.0 {a three-state output's rise tables add its rise capacitance and its fall tables its fall capacitance} -body {
    written_loads [written rise_larger {0.005 0.003}] Z
} -result {cell_rise {0.006 0.015} rise_transition {0.006 0.015} cell_fall {0.004 0.013} fall_transition {0.004 0.013} rise_power {0.006 0.015} fall_power {0.004 0.013} max_capacitance 0.013}

test char-index-1.1 {the same with the fall capacitance the larger} -body {
    written_loads [written fall_larger {0.003 0.005}] Z
} -result {cell_rise {0.004 0.013} rise_transition {0.004 0.013} cell_fall {0.006 0.015} fall_transition {0.006 0.015} rise_power {0.004 0.013} fall_power {0.006 0.015} max_capacitance 0.013}

test char-index-1.2 {an output that is not three-state keeps the grid} -body {
    list [written_loads [written rise_larger {0.005 0.003}] Y] [written_loads [written fall_larger {0.003 0.005}] Y]
} -result {{cell_rise {0.001 0.01} rise_transition {0.001 0.01} cell_fall {0.001 0.01} fall_transition {0.001 0.01} rise_power {0.001 0.01} fall_power {0.001 0.01} max_capacitance 0.01} {cell_rise {0.001 0.01} rise_transition {0.001 0.01} cell_fall {0.001 0.01} fall_transition {0.001 0.01} rise_power {0.001 0.01} fall_power {0.001 0.01} max_capacitance 0.01}}

test char-index-1.3 {a three-state output without its capacitance fails} -body {
    written missing {}
} -returnCodes error -result {char_written_1: the three-state output Z has no rise and fall capacitance to add to its loads}

test char-index-1.4 {a three-state output with one capacitance fails} -body {
    written single 0.004
} -returnCodes error -result {char_written_1: the three-state output Z has no rise and fall capacitance to add to its loads}

# Energies of one table run at two loads, 20 fJ from each supply on both edges at 1.2 V
proc run_energies {kind own} {
    set values {}
    foreach name {energy_rise_in ground_rise_in energy_fall_in ground_fall_in energy_enable ground_enable
            energy_disable ground_disable} {
        dict set values $name 20e-15
    }
    foreach name {delay_rise_in(Z) slew_rise_in(Z) delay_fall_in(Z) slew_fall_in(Z) enable_delay(Z)
            enable_slew(Z) disable_delay(Z)} {
        dict set values $name 1e-10
    }
    set points [dict create "0 0" $values "0 1" $values]
    if {$kind eq "logic"} {
        set table [dict create kind logic outputs {Z {1 0}}]
        set levels {1 0}
    } else {
        set table [dict create kind three_state enable 0 outputs {Z 1}]
        set levels 1
    }
    set state [char::output_state $table Z $levels $points {0.04} {0.001 0.01} 1.2 $own]
    return [lmap key {rise_power fall_power energy} {
        if {![dict exists $state $key]} continue
        lmap value [lindex [dict get $state $key] 0] {format %.5f $value}
    }]
}

# A three-state output's own capacitance is part of the net in OpenSTA's switching power, so
# half its C*V^2 leaves the internal energy: 20 fJ less 0.72 times (load plus own) in fF.
test char-energy-2.0 {a three-state output's energy leaves out its own capacitance by edge, in both orders} -body {
    list [run_energies logic {0.005 0.004}] [run_energies logic {0.004 0.005}]
} -result {{{0.01568 0.00920} {0.01640 0.00992}} {{0.01640 0.00992} {0.01568 0.00920}}}

test char-energy-2.1 {an output with no own capacitance leaves out the load alone} -body {
    run_energies logic {0 0}
} -result {{0.01928 0.01280} {0.01928 0.01280}}

test char-energy-2.2 {an enabled output leaves out its own capacitance on the edge it is driven to} -body {
    list [run_energies three_state {0.005 0.004}] [run_energies three_state {0.004 0.005}]
} -result {{{0.03568 0.02920}} {{0.03640 0.02992}}}

# Verilog of three-state and conditional arcs
set tristate_lib [file join $cases char_tristate.lib]
set tristate_folder [file join $scratch verilog_tristate]
exec [info nameofexecutable] [file join $root char verilog.tcl] -lib $tristate_lib -out $tristate_folder \
    -cells "char_tbuf_1 char_mux2_1"

test char-verilog-2.0 {a three-state output floats where its three_state holds} -body {
    regexp -inline {assign Z = [^;]*;} [common::read_file [file join $tristate_folder char_tbuf_1.v] "Verilog model"]
} -result {{assign Z = ~EN ? 1'bz : ~A;}}

# The case file holds 0.<table><row><column>: 1 and 2 for A, 3 and 4 for enable, 5 and 6 for disable.
test char-verilog-2.1 {three-state paths list 01, 10, 0z, z1, 1z and z0 from the enable and disable arcs} -body {
    set text [common::read_file [file join $tristate_folder char_tbuf_1.v] "Verilog model"]
    regexp -all -inline {\(\w+ => Z\) = \([^)]*\);} $text
} -result {{(A => Z) = (0.112, 0.212);} {(EN => Z) = (0.312, 0.412, 0.512, 0.312, 0.612, 0.412);}}

# One arc of S is the slower in rise, the other in fall.
test char-verilog-2.2 {a path takes the slowest of its conditional arcs, edge by edge} -body {
    regexp -inline {\(S => X\) = \([^)]*\);} [common::read_file [file join $tristate_folder char_mux2_1.v] "Verilog model"]
} -result {{(S => X) = (0.912, 0.812);}}

test char-verilog-2.3 {Icarus floats the three-state model and times it by the Liberty} -setup {
    set bench [file join $tristate_folder bench.v]
    common::write_file $bench {`timescale 1ns / 1ps
module bench;
    reg a, en;
    wire z;
    char_tbuf_1 dut (.A(a), .EN(en), .Z(z));
    always @(z) if ($realtime > 1) $display("Z %0.3f %b", $realtime, z);
    initial begin
        a = 0; en = 0;
        #10 en = 1;
        #10 en = 0;
        #10 a = 1;
        #10 en = 1;
        #10 en = 0;
        #10 $finish;
    end
endmodule
}
} -body {
    set compiled [file join $tristate_folder bench.vvp]
    exec iverilog -g2012 -gspecify -o $compiled $bench [file join $tristate_folder char_tbuf_1.v]
    regexp -all -inline {Z \S+ \S} [exec vvp -n $compiled]
} -result {{Z 10.312 1} {Z 20.612 z} {Z 40.412 0} {Z 50.512 z}}

test char-verilog-2.4 {three-state arcs with no disable arc fail} -body {
    exec [info nameofexecutable] [file join $root char verilog.tcl] -lib $tristate_lib \
        -out [file join $scratch verilog_half] -cells char_half_1 2>@1
} -returnCodes error -match glob -result {*char_half_1: the three-state arcs from EN to Z give no 0z delay*}

test char-verilog-2.5 {the point of a three-state model is its load without the output's own capacitance} -body {
    set text [common::read_file [file join $tristate_folder char_tbuf_1.v] "Verilog model"]
    regexp -all -inline -line {^\s*// .*pF.*$} $text
} -match glob -result {{*char_tristate at input slew 0.05 ns (index_1 entry 2), load 0.008 pF (index_2 entry 3)} {    // Z's index_2 adds its own capacitance, 0.003 pF in rise and 0.002 pF in fall}}

test char-verilog-2.6 {tables that leave different loads once the own capacitance is taken off fail} -setup {
    set text [common::read_file $tristate_lib Liberty]
    set shifted [file join $scratch char_tristate_shifted.lib]
    common::write_file $shifted [string map {"fall_capacitance : 0.002;" "fall_capacitance : 0.001;"} $text]
} -body {
    exec [info nameofexecutable] [file join $root char verilog.tcl] -lib $shifted \
        -out [file join $scratch verilog_shifted] -cells char_tbuf_1 2>@1
} -returnCodes error -match glob -result {*char_tbuf_1: the cell_fall table from A to Z is at input slew 0.05 ns and load 0.009 pF, where other tables are at 0.05 ns and 0.008 pF*}

# the entry of one timing group's table, chosen by related pin, timing_type and when
proc arc_entry {lib cell related type kind row column {when ""}} {
    set library [char::liberty::read $lib]
    foreach pin [char::liberty::children [char::liberty::child $library cell $cell] pin] {
        foreach group [char::liberty::children $pin timing] {
            if {[lindex [char::liberty::attribute $group related_pin] 0] ne $related
                || [lindex [char::liberty::attribute $group timing_type] 0] ne $type
                || [lindex [char::liberty::attribute $group when] 0] ne $when} continue
            set table [lindex [char::liberty::children $group $kind] 0]
            set loads [char::liberty::numbers $table index_2]
            return [expr {[lindex [char::liberty::numbers $table values] [expr {$row * [llength $loads] + $column}]] * 1e-9}]
        }
    }
    error "no $type $kind from $related in $cell"
}

set einv_lib [characterise einv char_einv_1 -slews 0.05 -loads {0.005 0.02}]

# Z starts at the other rail, and EN rises with an 83.3 ps edge (50 ps from 20% to 80%) into 20 fF.
# Rise is at least 1.5 times fall, so the comparison fails if the edges were swapped.
set einv_enable [plain_deck einv_enable "[plain_header char_einv_1]
vsupply supply 0 1.2
ven en 0 pwl(0 0 100p 0 183.333p 1.2)
x1 a1 en z1 supply 0 char_einv_1
va1 a1 0 0
c1 z1 0 20f
x2 a2 en z2 supply 0 char_einv_1
va2 a2 0 1.2
c2 z2 0 20f
.ic v(z1)=0 v(z2)=1.2
.tran 0.5p 1.5n
.meas tran enable_rise trig v(en) val=0.6 rise=1 targ v(z1) val=0.6 rise=1
.meas tran enable_fall trig v(en) val=0.6 rise=1 targ v(z2) val=0.6 fall=1
.end"]

test char-enable-1.0 {enable delays agree with a plain transient from the other rail} -body {
    set rise [arc_entry $einv_lib char_einv_1 EN three_state_enable cell_rise 0 1]
    set fall [arc_entry $einv_lib char_einv_1 EN three_state_enable cell_fall 0 1]
    set plain_rise [lindex [plain_values $einv_enable enable_rise] 0]
    set plain_fall [lindex [plain_values $einv_enable enable_fall] 0]
    list [expr {$plain_rise > 1.5 * $plain_fall}] \
        [expr {abs($rise - $plain_rise) < 0.03 * $plain_rise}] \
        [expr {abs($fall - $plain_fall) < 0.03 * $plain_fall}]
} -result {1 1 1}

# Z is held at 0.6 V by a source while EN falls with an 83.3 ps edge, and its disable delay runs from
# EN at 50% until the source's current has fallen to 10% of its enabled mean. Z at 1 lets go only
# after the EN inverter turns the narrow pull-up off, so 1Z is over 1.5 times 0Z and a swap fails.
set einv_disable [plain_deck einv_disable "[plain_header char_einv_1]
vsupply supply 0 1.2
ven en 0 pwl(0 1.2 1n 1.2 1.083333n 0)
x1 0 en z1 supply 0 char_einv_1
vz1 z1 0 0.6
c1 z1 0 20f
x2 supply en z2 supply 0 char_einv_1
vz2 z2 0 0.6
c2 z2 0 20f
.control
tran 0.1p 2n
meas tran sourced avg i(vz1) from=0.5n to=0.95n
meas tran sunk avg i(vz2) from=0.5n to=0.95n
let sourced_end = 0.1 * sourced
let sunk_end = 0.1 * sunk
meas tran disable_one trig v(en) val=0.6 fall=1 targ i(vz1) val=\$&sourced_end fall=1
meas tran disable_zero trig v(en) val=0.6 fall=1 targ i(vz2) val=\$&sunk_end rise=1
.endc
.end"]

# Liberty's 0Z is the disable arc's cell_rise, and 1Z its cell_fall.
test char-disable-1.0 {disable delays agree with a plain transient into a source at mid-rail} -body {
    set rise [arc_entry $einv_lib char_einv_1 EN three_state_disable cell_rise 0 1]
    set fall [arc_entry $einv_lib char_einv_1 EN three_state_disable cell_fall 0 1]
    set plain_rise [lindex [plain_values $einv_disable disable_zero] 0]
    set plain_fall [lindex [plain_values $einv_disable disable_one] 0]
    list [expr {$plain_fall > 1.5 * $plain_rise}] \
        [expr {abs($rise - $plain_rise) < 0.03 * $plain_rise}] \
        [expr {abs($fall - $plain_fall) < 0.03 * $plain_fall}]
} -result {1 1 1}

test char-disable-1.1 {a disable delay changes by under 1% from 5 fF to 20 fF} -body {
    lmap kind {cell_rise cell_fall} {
        set light [arc_entry $einv_lib char_einv_1 EN three_state_disable $kind 0 0]
        set heavy [arc_entry $einv_lib char_einv_1 EN three_state_disable $kind 0 1]
        expr {abs($heavy - $light) < 0.01 * $light}
    }
} -result {1 1}

# The 580 kohm in series leaves char_firm_1 with 1.01 uA and more into the hold.
test char-disable-1.2 {an output that drives just over 1 uA into its hold while enabled is timed} -body {
    set lib [characterise firm char_firm_1 -slews 0.05 -loads 0.001]
    lmap kind {cell_rise cell_fall} {expr {[arc_entry $lib char_firm_1 EN three_state_disable $kind 0 0] > 0}}
} -result {1 1}

test char-disable-1.3 {the library comment states how a disable delay is measured} -body {
    lindex [char::liberty::attribute [char::liberty::read $einv_lib] comment] 0
} -match glob -result {*A three_state_disable delay runs from the enable pin's 50% until the current that the output drives into a hold at VDD/2 has fallen to 10% of its enabled value.*}

test char-disable-1.4 {the library comment states that a three-state output's loads and energy hold its own capacitance} -body {
    lindex [char::liberty::attribute [char::liberty::read $einv_lib] comment] 0
} -match glob -result {*The load index of a three-state output's rise tables is the load plus its rise_capacitance, and that of its fall tables the load plus its fall_capacitance, because OpenSTA adds that capacitance to the net and the simulated cell already holds it. The C*V^2 taken out of its energy is that of the index.}

# With the driver off, the small-signal capacitance of Z at 1 GHz, averaged over 0 to 1.2 V, is its
# charge over the swing. The same deck holds Z at each rail with A and EN low.
set einv_off [plain_deck einv_off "[plain_header char_einv_1]
vsupply1 supply1 0 1.2
x1 0 0 z1 supply1 0 char_einv_1
vz1 z1 0 dc 0 ac 1
vsupply2 supply2 0 1.2
va2 a2 0 1.2
x2 a2 0 z2 supply2 0 char_einv_1
vz2 z2 0 dc 0 ac 1
.control
compose bias values 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 0
let k = 0
while k lt 13
let now = bias\[k\]
alter vz1 dc = \$&now
alter vz2 dc = \$&now
ac lin 1 1e9 1e9
let low_a = abs(imag(i(vz1))) / (2 * pi * 1e9)
let high_a = abs(imag(i(vz2))) / (2 * pi * 1e9)
echo \"farads\$&k = \$&low_a \$&high_a\"
destroy all
let k = k + 1
end
alter vz1 dc = 0
op
let held = -1.2 * i(vsupply1)
echo \"held_low = \$&held\"
destroy all
alter vz1 dc = 1.2
op
let held = -1.2 * i(vsupply1) - 1.2 * i(vz1)
echo \"held_high = \$&held\"
.endc
.end"]

test char-capacitance-2.0 {the capacitance of Z with its driver off agrees with a small-signal sweep} -body {
    set library [char::liberty::read $einv_lib]
    set pin [char::liberty::child [char::liberty::child $library cell char_einv_1] pin Z]
    set stated [expr {[lindex [char::liberty::attribute $pin capacitance] 0] * 1e-12}]
    set total 0.0
    for {set step 0} {$step < 12} {incr step} {
        foreach low [plain_values $einv_off farads$step] high [plain_values $einv_off farads[expr {$step + 1}]] {
            set total [expr {$total + ($low + $high) / 2.0 * 0.1}]
        }
    }
    set mean [expr {$total / 1.2 / 2}]
    expr {abs($stated - $mean) < 0.03 * $mean}
} -result 1

test char-leakage-2.0 {a state in which Z floats leaks the mean of Z held at either rail} -body {
    set library [char::liberty::read $einv_lib]
    foreach group [char::liberty::children [char::liberty::child $library cell char_einv_1] leakage_power] {
        if {[lindex [char::liberty::attribute $group when] 0] eq "!A&!EN"} {
            set stated [expr {[lindex [char::liberty::attribute $group value] 0] * 1e-12}]
        }
    }
    set plain_watts [expr {([plain_values $einv_off held_low] + [plain_values $einv_off held_high]) / 2.0}]
    expr {abs($stated - $plain_watts) < 0.02 * $plain_watts}
} -result 1

test char-liberty-2.0 {Z is three-state, enabled by EN rising and disabled by it falling, with no slew of its own when released} -body {
    set library [char::liberty::read $einv_lib]
    set pin [char::liberty::child [char::liberty::child $library cell char_einv_1] pin Z]
    set found [list [char::liberty::attribute $pin three_state]]
    foreach group [char::liberty::children $pin timing] {
        set arc [lmap key {related_pin timing_type timing_sense} {lindex [char::liberty::attribute $group $key] 0}]
        if {[lindex $arc 1] eq "three_state_disable"} {
            foreach kind {rise_transition fall_transition} {
                lappend arc [lsort -unique [char::liberty::numbers [lindex [char::liberty::children $group $kind] 0] values]]
            }
        }
        lappend found $arc
    }
    set found
} -result {!EN {A combinational negative_unate} {EN three_state_enable positive_unate} {EN three_state_disable negative_unate 0 0}}

# B low takes A through the slow inverter, so A to Y with B low is over 1.5 times as slow as with
# B high. A rises and falls with 83.3 ps edges into 10 fF.
set xor_lib [characterise xor char_xor2_1 -slews 0.05 -loads 0.01]
set xor_plain [plain_deck xor "[plain_header char_xor2_1]
vsupply supply 0 1.2
va a 0 pulse(0 1.2 100p 83.333p 83.333p 2n 5n)
x1 a 0 y1 supply 0 char_xor2_1
c1 y1 0 10f
vb b 0 1.2
x2 a b y2 supply 0 char_xor2_1
c2 y2 0 10f
.tran 0.5p 4.5n
.meas tran slow_fall trig v(a) val=0.6 fall=1 targ v(y1) val=0.6 fall=1
.meas tran fast_fall trig v(a) val=0.6 rise=1 targ v(y2) val=0.6 fall=1
.end"]

test char-when-1.0 {a pin of both senses has one arc for each side state, with its when and sdf_cond} -body {
    set library [char::liberty::read $xor_lib]
    set pin [char::liberty::child [char::liberty::child $library cell char_xor2_1] pin Y]
    lmap group [char::liberty::children $pin timing] {
        lmap key {related_pin when sdf_cond timing_sense} {lindex [char::liberty::attribute $group $key] 0}
    }
} -result {{A B {B == 1'b1} negative_unate} {A !B {B == 1'b0} positive_unate} {B A {A == 1'b1} negative_unate} {B !A {A == 1'b0} positive_unate}}

test char-when-1.1 {each conditional arc holds the delay of its own side state} -body {
    set slow [arc_entry $xor_lib char_xor2_1 A combinational cell_fall 0 0 !B]
    set fast [arc_entry $xor_lib char_xor2_1 A combinational cell_fall 0 0 B]
    set plain_slow [lindex [plain_values $xor_plain slow_fall] 0]
    set plain_fast [lindex [plain_values $xor_plain fast_fall] 0]
    list [expr {$plain_slow > 1.5 * $plain_fast}] \
        [expr {abs($slow - $plain_slow) < 0.03 * $plain_slow}] \
        [expr {abs($fast - $plain_fast) < 0.03 * $plain_fast}]
} -result {1 1 1}

cleanupTests
