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
foreach part {logic cells decks run liberty} {
    source [file join $root char $part.tcl]
}

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the characteriser on the test cells at tt, in a folder of the test's own.
proc characterise {name cells args} {
    global root cases scratch
    set out [file join $scratch $name camux_tt_1p20V_25C.lib]
    exec [info nameofexecutable] [file join $root char characterise.tcl] -corner tt -cells $cells \
        -out $out -library [file join $cases char_cells.tcl] \
        -netlists [file join $cases char_netlists] -lefs [file join $cases char_lef] \
        -work [file join $scratch $name work] -jobs 2 {*}$args 2>@1
    return $out
}

proc tableEntry {lib cell related kind row column} {
    set library [char::liberty::read $lib]
    set cellGroup [char::liberty::child $library cell $cell]
    foreach pin [char::liberty::children $cellGroup pin] {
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
test char-fail-1.0 {an ngspice error fails the run} -body {
    characterise broken char_broken_1 -slews 0.05 -loads 0.005
} -returnCodes error -match glob -result {*ngspice error in *char_broken_1*ngspice.log*}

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
    set channel [open $path w]
    puts $channel [lindex [split [readFile [file join $cases char_unparsed.txt]] \n] 0]
    close $channel
} -body {
    char::run::read_points $path 1 2 [char::decks::columns Y]
} -returnCodes error -match glob -result {*point 0 1 is missing*}

test char-fail-4.0 {a missing netlist fails} -body {
    characterise nonetlist char_inv_1 -netlists [file join $cases char_lef]
} -returnCodes error -match glob -result {*no netlist for char_inv_1*}

test char-fail-4.1 {a missing LEF fails} -body {
    characterise nolef char_inv_1 -lefs [file join $cases char_netlists]
} -returnCodes error -match glob -result {*no LEF for char_inv_1*}

test char-fail-5.0 {a file name that does not state the corner fails} -body {
    exec [info nameofexecutable] [file join $root char characterise.tcl] -corner ss -cells char_inv_1 \
        -out [file join $scratch camux_tt_1p20V_25C.lib] -library [file join $cases char_cells.tcl] 2>@1
} -returnCodes error -match glob -result {*-out must be camux_ss_1p08V_125C.lib*}

# Verilog
test char-verilog-1.0 {each specify delay is the Liberty entry at the stated point} -setup {
    set folder [file join $scratch verilog]
    exec [info nameofexecutable] [file join $root char verilog.tcl] \
        -lib [file join $cases char_small.lib] -out $folder
} -body {
    set text [readFile [file join $folder char_nand2_1.v]]
    regexp {index_1 entry (\d+)\).*index_2 entry (\d+)\)} $text -> row column
    set found {}
    set lib [file join $cases char_small.lib]
    set found {}
    foreach {- related rise fall} [regexp -all -inline {\((\w+) => Y\) = \(([^,]+), ([^)]+)\);} $text] {
        # the case file holds 0.<table><row><column> at each entry
        set base [dict get {A {1 2} B {3 4}} $related]
        set at [list [expr {$row - 1}] [expr {$column - 1}]]
        lappend found $related \
            [expr {$rise == "0.[lindex $base 0][join $at {}]" && $rise == [tableEntry $lib char_nand2_1 $related cell_rise {*}$at]}] \
            [expr {$fall == "0.[lindex $base 1][join $at {}]" && $fall == [tableEntry $lib char_nand2_1 $related cell_fall {*}$at]}]
    }
    set found
} -result {A 1 1 B 1 1}

test char-verilog-1.1 {the first line names the command} -body {
    set line [lindex [split [readFile [file join $scratch verilog char_nand2_1.v]] \n] 0]
    string match "// Made by: tclsh char/verilog.tcl -lib *char_small.lib -out *" $line
} -result 1

test char-verilog-1.2 {the function is the Liberty function} -body {
    regexp -inline {assign Y = [^;]*;} [readFile [file join $scratch verilog char_nand2_1.v]]
} -result {{assign Y = ~(A & B);}}

# A plain transient of char_skew_1, written apart from char/: the first instance drives 20 fF and the
# second 5 fF, both from an input with 83.3 ps edges (a 50 ps slew from 20% to 80%). Trapezoidal
# ringing makes a current at one instant unreliable, so standing currents are taken as means.
proc plainRun {} {
    global cases scratch
    set folder [file join $scratch plain]
    file mkdir $folder
    file copy -force $char::run::spiceinit [file join $folder .spiceinit]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open [file join $folder plain.sp] w]
    puts $channel "* char_skew_1 in a plain transient
.lib \"$models/cornerMOSlv.lib\" mos_tt
.temp 25
.include \"[file join $cases char_netlists char_skew_1.spice]\"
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
.end"
    close $channel
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set log [exec ngspice -b plain.sp 2>@1]
    cd $here
    set found {}
    foreach name {plain_rise plain_fall supply_charge input_charge low_supply high_supply high_input} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $log -> value]} {
            error "the plain run gave no $name"
        }
        dict set found $name $value
    }
    return $found
}

set skewLib [characterise skew char_skew_1 -slews 0.05 -loads {0.005 0.02}]
set plain [plainRun]

# A narrow pull-up makes rise at least 1.5 times fall here, so the comparison below fails if
# rise and fall were swapped, as it does for a factor of 2.
test char-delay-1.0 {delays agree with a plain transient of the same cell} -body {
    set rise [expr {[tableEntry $skewLib char_skew_1 A cell_rise 0 1] * 1e-9}]
    set fall [expr {[tableEntry $skewLib char_skew_1 A cell_fall 0 1] * 1e-9}]
    set plainRise [dict get $plain plain_rise]
    set plainFall [dict get $plain plain_fall]
    list [expr {$plainRise > 1.5 * $plainFall}] \
        [expr {abs($rise - $plainRise) < 0.03 * $plainRise}] \
        [expr {abs($fall - $plainFall) < 0.03 * $plainFall}]
} -result {1 1 1}

test char-delay-1.1 {the Liberty's first line names the command} -body {
    set line [lindex [split [readFile $skewLib] \n] 0]
    string match "/\* Made by: tclsh char/characterise.tcl -corner tt -cells char_skew_1 *" $line
} -result 1

# Over a whole cycle the supply gives the load's CV2 and the cell's internal energy, and
# leakage over 4.4 ns is under 0.01 fJ.
test char-energy-1.0 {rise plus fall energy is the supply's over a cycle, less the load's CV2} -body {
    set table [expr {([tableEntry $skewLib char_skew_1 A rise_power 0 1] + \
        [tableEntry $skewLib char_skew_1 A fall_power 0 1]) * 1e-12}]
    set supply [expr {-1.2 * [dict get $plain supply_charge] - 20e-15 * 1.2 * 1.2}]
    expr {abs($table - $supply) < 0.03 * $supply}
} -result 1

test char-capacitance-1.0 {rise capacitance is the input's charge over the swing} -body {
    set library [char::liberty::read $skewLib]
    set pin [char::liberty::child [char::liberty::child $library cell char_skew_1] pin A]
    set stated [expr {[lindex [char::liberty::attribute $pin rise_capacitance] 0] * 1e-12}]
    set plainFarads [expr {abs([dict get $plain input_charge]) / 1.2}]
    expr {abs($stated - $plainFarads) < 0.03 * $plainFarads}
} -result 1

test char-leakage-1.0 {leakage of each state is its supply and input power} -body {
    set library [char::liberty::read $skewLib]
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

cleanupTests
