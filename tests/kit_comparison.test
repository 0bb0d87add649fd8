# Tests of study/kit_comparison.tcl, our cells beside the kit's

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root study kit_comparison.tcl]
set ours [file join $cases kit_camux_tt.lib]
set excerpt [file join $here fixtures kit_sg13g2_typ_excerpt.lib]
set split [file join $cases kit_sg13g2_split.lib]
set scratch [file join $root build tests kit_comparison]
file delete -force $scratch
file mkdir $scratch
source [file join $root common common.tcl]
source $script

# The middle point lies between grid entries of both libraries.
set points {0.0186 0.01 0.1 0.03 1.28 0.16}

# report from the case library and the kit excerpt, later options winning
proc compare {name args} {
    global script ours excerpt scratch points
    set out [file join $scratch $name.md]
    exec [info nameofexecutable] $script -ours $ours -kit $excerpt -cells camux_inv_1 -points $points \
        -out $out {*}$args 2>@1
    return [common::read_file $out report]
}

# the one line that a failed run prints, with no report written
proc failure {args} {
    global script ours excerpt scratch points
    set out [file join $scratch failed.md]
    file delete $out
    if {![catch {exec [info nameofexecutable] $script -ours $ours -kit $excerpt -cells camux_inv_1 \
            -points $points -out $out {*}$args 2>@1} output]} {
        return "no failure: $output"
    }
    if {[file exists $out]} {
        return "a report was written: $output"
    }
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    if {[llength $lines] != 1} {
        return "not one line: $output"
    }
    return [lindex $lines 0]
}

# the case library, or another, with some text replaced
proc variant {name replacements {path ""}} {
    global ours scratch
    if {$path eq ""} {
        set path $ours
    }
    set text [common::read_file $path Liberty]
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "the variant $name changes nothing"
    }
    set out [file join $scratch $name.lib]
    common::write_file $out $changed
    return $out
}

# {ours arc kit arc} of a report row
proc row {report cell kind point} {
    set section [string range $report [string first "### $cell and" $report] end]
    foreach line [split $section \n] {
        set columns [lmap column [split $line |] {string trim $column}]
        if {[lindex $columns 1] eq $kind && [lindex $columns 2] eq $point} {
            return [list [lindex $columns 3] [string trim [lindex $columns 4] `] \
                [lindex $columns 5] [string trim [lindex $columns 6] `]]
        }
    }
    error "no row $kind at $point for $cell"
}

# first KIND table at or after START, read straight from the Liberty text
proc hand_table {text start kind} {
    set pattern [string cat $kind {\s*\([^)]*\)\s*\{\s*index_1\s*\("([^"]*)"\);\s*index_2\s*\("([^"]*)"\);\s*values\s*\(([^;]*)\);}]
    if {![regexp -start $start $pattern $text -> slews loads values]} {
        error "no $kind table after position $start"
    }
    return [lmap list [list $slews $loads $values] {regexp -all -inline {[0-9.eE+-]+} $list}]
}

proc hand_interpolate {table slew load} {
    lassign $table slews loads values
    for {set i 0} {[lindex $slews $i+1] < $slew} {incr i} {}
    for {set j 0} {[lindex $loads $j+1] < $load} {incr j} {}
    set x0 [lindex $slews $i]
    set x1 [lindex $slews $i+1]
    set y0 [lindex $loads $j]
    set y1 [lindex $loads $j+1]
    set n [llength $loads]
    set v00 [lindex $values [expr {$i * $n + $j}]]
    set v01 [lindex $values [expr {$i * $n + $j + 1}]]
    set v10 [lindex $values [expr {($i + 1) * $n + $j}]]
    set v11 [lindex $values [expr {($i + 1) * $n + $j + 1}]]
    return [expr {($v00 * ($x1 - $slew) * ($y1 - $load) + $v10 * ($slew - $x0) * ($y1 - $load)
        + $v01 * ($x1 - $slew) * ($load - $y0) + $v11 * ($slew - $x0) * ($load - $y0))
        / (($x1 - $x0) * ($y1 - $y0))}]
}

# failures
test kit-fail-1.0 {a cell missing from our library fails} -body {
    failure -cells camux_nand2_1
} -match glob -result {kit_comparison: *kit_camux_tt.lib has no cell camux_nand2_1}

test kit-fail-1.1 {a cell missing from the kit's library fails} -body {
    failure -cells camux_fill_2
} -match glob -result {kit_comparison: *kit_sg13g2_typ_excerpt.lib has no cell sg13g2_fill_2}

test kit-fail-1.2 {a pin that only one cell has fails} -body {
    failure -ours [variant renamed_pin {"pin (A) \{" "pin (B) \{"}]
} -result {kit_comparison: camux_inv_1 has the input B and sg13g2_inv_1 has not}

test kit-fail-2.0 {a missing Liberty file fails} -body {
    failure -kit [file join $scratch no_such.lib]
} -match glob -result {kit_comparison: *no_such.lib cannot be read}

test kit-fail-3.0 {a Liberty file cut short fails} -body {
    failure -ours [variant cut_short [list "  \}\n\}\n" "  \}\n"]]
} -match glob -result {kit_comparison: garbled Liberty in *cut_short.lib: Liberty group library (*) is cut short}

test kit-fail-3.1 {a stray closing brace fails, even before the cells compared} -body {
    failure -ours [variant stray_brace [list "  cell (camux_ebufn_2) \{" "  \}\n  cell (camux_ebufn_2) \{"]]
} -match glob -result {kit_comparison: garbled Liberty in *stray_brace.lib: *stray_brace.lib has a ? that closes no group}

test kit-fail-3.2 {a quote left open fails} -body {
    failure -ours [variant open_quote {{function : "!A";} {function : "!A;}}]
} -match glob -result {kit_comparison: garbled Liberty in *open_quote.lib: *open_quote.lib has a quote that is not closed}

test kit-fail-3.3 {a table with an entry missing fails} -body {
    failure -cells camux_mux2_1 -ours [variant short_row {{"0.111, 0.112, 0.113"} {"0.111, 0.112"}}]
} -match glob -result {kit_comparison: garbled Liberty: *camux_mux2_1 pin X, cell_rise of A1 has 8 values for 3 slews by 3 loads}

test kit-fail-3.4 {a word among the values fails} -body {
    failure -cells camux_mux2_1 -ours [variant word_in_row {0.122 0.12x2}]
} -match glob -result {kit_comparison: garbled Liberty: the values of *camux_mux2_1 pin X, cell_rise of A1 hold "0.12x2"}

test kit-fail-3.5 {an area that is no number fails} -body {
    failure -ours [variant no_area {{area : 4.8384;} {area : ;}}]
} -match glob -result {kit_comparison: garbled Liberty: area of *no_area.lib: camux_inv_1 is ";"}

test kit-fail-4.0 {libraries of different corners fail} -body {
    failure -ours [variant other_corner {{nom_voltage : 1.2;} {nom_voltage : 1.08;}}]
} -match glob -result {kit_comparison: *other_corner.lib is at 1.08 V, 25 C and *excerpt.lib at 1.2 V, 25 C}

test kit-fail-4.1 {a time unit other than 1 ns fails} -body {
    failure -ours [variant picoseconds {{time_unit : "1ns";} {time_unit : "1ps";}}]
} -match glob -result {kit_comparison: *picoseconds.lib has time_unit "1ps", and the report needs 1ns}

test kit-fail-4.2 {a cell whose area differs between corners fails} -body {
    failure -ours [list $ours [variant wider {{area : 4.8384;} {area : 4.9;}}]] -kit [list $excerpt $excerpt]
} -match glob -result {kit_comparison: camux_inv_1 has the area 4.9 in *wider.lib and 4.8384 in *kit_camux_tt.lib}

test kit-fail-4.3 {a table indexed by load first fails} -body {
    failure -ours [variant load_first [list "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;" \
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"]]
} -match glob -result {kit_comparison: *camux_inv_1 pin Y, cell_rise of A is indexed by total_output_net_capacitance and input_net_transition, not by input slew and load}

test kit-fail-5.0 {an odd number of point values fails} -body {
    failure -points {0.1 0.03 0.2}
} -result {kit_comparison: -points takes slew and load pairs: 0.1 0.03 0.2}

test kit-fail-5.1 {more of our files than the kit's fails} -body {
    failure -ours [list $ours $ours]
} -result {kit_comparison: -ours and -kit must name the same number of files, one pair per corner}

test kit-fail-5.2 {an unknown option fails with the usage} -body {
    set out [file join $scratch unknown.md]
    list [catch {exec [info nameofexecutable] $script -out $out -colour red 2>@1} output] \
        [string match "kit_comparison: unknown option -colour\nusage: kit_comparison.tcl *" $output] \
        [file exists $out]
} -result {1 1 0}

# index range
test kit-range-1.0 {a point on the last slew and load of our table is read there} -body {
    lindex [row [compare at_last -points {1.28 0.16}] camux_inv_1 "cell_rise (ps)" "1280 ps, 160 fF"] 0
} -result 1007.4

test kit-range-1.1 {a slew just past our last index fails} -body {
    failure -points {1.2801 0.16}
} -match glob -result {kit_comparison: *kit_camux_tt.lib: camux_inv_1 pin Y, cell_rise of A: the slew 1.2801 lies outside the table's range 0.0186 to 1.28, and is not extrapolated}

test kit-range-1.2 {a load just under our first index fails} -body {
    failure -cells camux_mux2_1 -points {0.1 0.0099}
} -match glob -result {kit_comparison: *camux_mux2_1 pin X, cell_rise of A0: the load 0.0099 lies outside the table's range 0.01 to 0.16, and is not extrapolated}

# The kit's ebufn_2 fall tables start at 1 fF plus the output pin's 7.40361 fF.
test kit-range-1.3 {a load just under the first index of a kit table fails, and the index itself is read} -setup {
    set library [char::liberty::library $excerpt]
    set arc [lindex [char::liberty::children [char::liberty::child \
        [kit::cell $library $excerpt sg13g2_ebufn_2] pin Z] timing] 0]
    set table [lindex [char::liberty::children $arc cell_fall] 0]
} -body {
    list [kit::at $library $table 0.0186 0.00840361 fall] [catch {kit::at $library $table 0.0186 0.0084 fall} message] $message
} -result {0.0662378 1 {fall: the load 0.0084 lies outside the table's range 0.00840361 to 0.607404, and is not extrapolated}}

test kit-range-2.0 {bracket places points on, between and at the ends of an index} -body {
    lmap x {0.5 1 1.5 3} {kit::bracket {0.5 1 2 3} $x slew}
} -result {{0 0.0} {1 0.0} {1 0.5} {2 1.0}}

# worst arc
test kit-worst-1.0 {the largest value wins in both orders, and the first on a tie} -body {
    list [kit::largest {A0 0.2 S 0.3}] [kit::largest {S 0.3 A0 0.2}] [kit::largest {A0 0.3 S 0.3}]
} -result {{S 0.3} {S 0.3} {A0 0.3}}

# In the case's camux_mux2_1, A0 is slowest for cell_rise and rise_power (first arc), A1 for
# rise_transition (middle) and S for cell_fall, fall_transition and fall_power (last).
test kit-worst-1.1 {our slowest arc is picked whichever place it has among the arcs} -body {
    set report [compare mux2 -cells camux_mux2_1]
    lmap kind {{cell_rise (ps)} {rise_transition (ps)} {cell_fall (ps)} {fall_transition (ps)}
            {rise_power (fJ)} {fall_power (fJ)}} {
        lrange [row $report camux_mux2_1 $kind "18.6 ps, 10 fF"] 0 1
    }
} -result {{311.0 A0} {311.0 A1} {311.0 {S when !A0&A1}} {311.0 {S when !A0&A1}} {3.11 A0} {3.11 {S when !A0&A1}}}

test kit-worst-1.2 {the kit's slowest arc is the largest of its arcs read from the table text in the test, when conditions included} -body {
    set report [compare mux2_kit -cells camux_mux2_1]
    set text [common::read_file $excerpt Liberty]
    set start [string first "cell (sg13g2_mux2_1)" $text]
    set starts [lmap pair [regexp -all -inline -indices -start $start {timing \(\) \{} $text] {lindex $pair 0}]
    set found {}
    foreach kind {cell_rise cell_fall} {
        foreach {slew load} $points {
            set best {}
            foreach at $starts {
                set head [string range $text $at [expr {[string first "$kind (" $text $at] - 1}]]
                regexp {related_pin : "(\w+)"} $head -> label
                if {[regexp {when : "([^"]*)"} $head -> when]} {
                    append label " when $when"
                }
                set value [expr {[hand_interpolate [hand_table $text $at $kind] $slew $load] * 1000}]
                if {$best eq "" || $value > [lindex $best 1]} {
                    set best [list $label $value]
                }
            }
            lassign [row $report camux_mux2_1 "$kind (ps)" [kit::point $slew $load]] - - stated arc
            lappend found [expr {$arc eq [lindex $best 0] && abs($stated - [lindex $best 1]) <= 0.051}]
        }
    }
    list [llength $starts] $found
} -result {5 {1 1 1 1 1 1}}

# delays read from the table text in the test
test kit-delay-1.0 {a cell_fall in the report matches a reading of both Liberty files in the test} -body {
    set report [compare inv]
    set found {}
    foreach path [list $ours $excerpt] cell {camux_inv_1 sg13g2_inv_1} {
        set text [common::read_file $path Liberty]
        set start [string first "cell ($cell)" $text]
        dict set found $cell fall [expr {1000 * [hand_interpolate [hand_table $text $start cell_fall] 0.1 0.03]}]
        dict set found $cell rise [expr {1000 * [hand_interpolate [hand_table $text $start cell_rise] 0.1 0.03]}]
    }
    lassign [row $report camux_inv_1 "cell_fall (ps)" "100 ps, 30 fF"] our_fall - kit_fall
    # rise and fall differ by far more than the tolerance, so a swapped edge fails
    list [expr {abs($our_fall - [dict get $found camux_inv_1 fall]) <= 0.051}] \
        [expr {abs($kit_fall - [dict get $found sg13g2_inv_1 fall]) <= 0.051}] \
        [expr {abs([dict get $found camux_inv_1 rise] - [dict get $found camux_inv_1 fall]) > 1}] \
        [expr {abs([dict get $found sg13g2_inv_1 rise] - [dict get $found sg13g2_inv_1 fall]) > 1}]
} -result {1 1 1 1}

# energy of an edge, from the made-up library whose S holds part of X's energy

# X rises on S falling at A0&!A1 (5 + 3 fJ) and on S rising at !A0&A1 (4 + 2 fJ), and it falls on
# S rising at A0&!A1 (7 + 2 fJ) and on S falling at !A0&A1 (4 + 3 fJ). X's groups alone give 5 and
# 7 fJ, and the input edge taken the same as the output's gives 7 and 10 fJ.
test kit-energy-1.0 {an energy holds the input pin's own internal_power for the edge that moves the output} -body {
    set report [compare split_mux2 -cells camux_mux2_1 -kit $split]
    lmap kind {{rise_power (fJ)} {fall_power (fJ)}} {
        lrange [row $report camux_mux2_1 $kind "100 ps, 30 fF"] 2 3
    }
} -result {{8.00 {S when (A0 * !A1)}} {9.00 {S when (A0 * !A1)}}}

# S's groups with a when hold only where X stays still, and A0's only where S is high.
test kit-energy-1.1 {each state in which an input moves the output gives one energy, with no input group where none applies} -setup {
    set library [char::liberty::library $split]
    set side [list $library [kit::facts $library $split sg13g2_mux2_1] split]
} -body {
    lmap {label value} [kit::energies $side X rise_power 0.1 0.03] {list $label [format %.4f $value]}
} -result {{A0 0.0010} {A0 0.0010} {A1 0.0010} {A1 0.0010} {{S when (!A0 * A1)} 0.0060} {{S when (A0 * !A1)} 0.0080}}

test kit-energy-1.2 {an input group whose when holds where the input moves the output is taken} -setup {
    set path [variant split_a0 {{when : "S";} {when : "!S";}} $split]
    set library [char::liberty::library $path]
    set side [list $library [kit::facts $library $path sg13g2_mux2_1] split]
} -body {
    lmap {label value} [lrange [kit::energies $side X fall_power 0.1 0.03] 0 7] {list $label [format %.4f $value]}
} -result {{A0 0.0100} {A0 0.0100} {A1 0.0010} {A1 0.0010}}

test kit-energy-1.3 {a plain output is read at the external load} -body {
    set report [compare split_plain -cells camux_mux2_1 -kit $split]
    lmap kind {{cell_rise (ps)} {fall_transition (ps)}} {
        lindex [row $report camux_mux2_1 $kind "100 ps, 30 fF"] 2
    }
} -result {30.0 30.0}

# load on a three-state output, from the made-up library whose Z tables give back their load

# Ours is read on its first column at 10 fF, so a load without Z's own capacitance, or with the
# other edge's, would fall outside its fall tables.
test kit-load-1.0 {a three-state output is read at the external load plus its own capacitance by edge, rise above fall} -body {
    set report [compare split_ebufn -cells camux_ebufn_2 -kit $split]
    list [lmap kind {{cell_rise (ps)} {rise_transition (ps)} {cell_fall (ps)} {fall_transition (ps)}
            {three_state_enable cell_rise (ps)} {three_state_enable cell_fall (ps)} {rise_power (fJ)}
            {fall_power (fJ)}} {
        lindex [row $report camux_ebufn_2 $kind "100 ps, 30 fF"] 2
    }] [lmap kind {{cell_rise (ps)} {cell_fall (ps)}} {
        lindex [row $report camux_ebufn_2 $kind "18.6 ps, 10 fF"] 0
    }]
} -result {{37.0 37.0 33.0 33.0 37.0 33.0 4.20 3.50} {111.0 211.0}}

test kit-load-1.1 {a three-state output is read at the external load plus its own capacitance by edge, fall above rise} -body {
    set kit [variant split_swapped {{rise_capacitance : 0.007;} {rise_capacitance : 0.003;}
        {fall_capacitance : 0.003;} {fall_capacitance : 0.007;}} $split]
    set report [compare split_swapped -cells camux_ebufn_2 -kit $kit]
    lmap kind {{cell_rise (ps)} {rise_transition (ps)} {cell_fall (ps)} {fall_transition (ps)}
            {three_state_enable cell_rise (ps)} {three_state_enable cell_fall (ps)} {rise_power (fJ)}
            {fall_power (fJ)}} {
        lindex [row $report camux_ebufn_2 $kind "100 ps, 30 fF"] 2
    }
} -result {33.0 33.0 37.0 37.0 33.0 37.0 3.80 3.90}

test kit-load-1.2 {a three-state output with only a capacitance is read at that on both edges} -body {
    set kit [variant split_one_capacitance [list "      rise_capacitance : 0.007;\n" "" \
        "      fall_capacitance : 0.003;\n" ""] $split]
    set report [compare split_one_capacitance -cells camux_ebufn_2 -kit $kit]
    lmap kind {{cell_rise (ps)} {cell_fall (ps)} {rise_power (fJ)} {fall_power (fJ)}} {
        lindex [row $report camux_ebufn_2 $kind "100 ps, 30 fF"] 2
    }
} -result {35.0 35.0 4.00 3.70}

test kit-fail-6.0 {a three-state output with no capacitance fails} -body {
    failure -cells camux_ebufn_2 -ours [variant no_capacitance [list \
        "      capacitance : 0.005;\n      rise_capacitance : 0.004;\n      fall_capacitance : 0.006;\n" ""]]
} -match glob -result {kit_comparison: *no_capacitance.lib: camux_ebufn_2 pin Z is a three-state output with no capacitance, and its tables are read at the external load plus that capacitance}

test kit-fail-6.1 {a capacitance that is no number fails} -body {
    failure -cells camux_ebufn_2 -ours [variant garbled_capacitance {{rise_capacitance : 0.004;} {rise_capacitance : 0.00x4;}}]
} -match glob -result {kit_comparison: garbled Liberty: rise_capacitance of *garbled_capacitance.lib: camux_ebufn_2 pin Z is "0.00x4"}

test kit-fail-6.2 {an input pin's table with an entry missing fails} -body {
    failure -cells camux_mux2_1 -kit [variant short_input {{values ("0.003, 0.003, 0.003");} {values ("0.003, 0.003");}} $split]
} -match glob -result {kit_comparison: garbled Liberty: *short_input.lib: sg13g2_mux2_1 pin S, fall_power has 2 values for 3 slews}

test kit-fail-6.3 {a when that cannot be read fails} -body {
    failure -cells camux_mux2_1 -kit [variant open_when {{when : "(A0 * A1)";} {when : "(A0 * A1";}} $split]
} -match glob -result {kit_comparison: garbled Liberty: *open_when.lib: sg13g2_mux2_1 pin S, its internal_power, a when "(A0 * A1" cannot be read: unbalanced parentheses in a function}

test kit-fail-6.4 {a when that reads a pin other than the other inputs fails} -body {
    failure -cells camux_mux2_1 -kit [variant stray_when {{when : "S";} {when : "B";}} $split]
} -match glob -result {kit_comparison: *stray_when.lib: sg13g2_mux2_1 pin A0, its internal_power, a when "B" reads B, which is not among A1, S}

test kit-fail-6.5 {two input groups whose when holds in one state fail} -body {
    failure -cells camux_mux2_1 -kit [variant overlapping_when {{when : "(A0 * A1)";} {when : "A0";}
        {when : "(!A0 * !A1)";} {when : "!A1";}} $split]
} -match glob -result {kit_comparison: *overlapping_when.lib: sg13g2_mux2_1 pin S, its internal_power has 2 groups whose when holds at A0&!A1}

test kit-fail-6.6 {a missing library of ours fails} -body {
    failure -ours [file join $scratch no_such_ours.lib]
} -match glob -result {kit_comparison: *no_such_ours.lib cannot be read}

# hand checks of the kit's figures, read from the excerpt's text in the test

# S's group without when is the third internal_power group of the pin, and the first one that
# opens on a table.
test kit-hand-1.0 {the kit's energy of X rising is X's table for S when (A0 * !A1) plus the fall of S's group without when} -body {
    set report [compare hand_mux2 -cells camux_mux2_1]
    set text [common::read_file $excerpt Liberty]
    set start [string first "cell (sg13g2_mux2_1)" $text]
    regexp -indices -start $start {related_pin : "S";\s*when : "\(A0 \* !A1\)";\s*rise_power} $text group
    set output [hand_interpolate [hand_table $text [lindex $group 0] rise_power] 0.0186 0.01]
    regexp -indices -start [string first "pin (S)" $text $start] {internal_power \(\) \{\s*rise_power} $text group
    set own {}
    foreach kind {fall_power rise_power} {
        set pattern [string map [list KIND $kind] {KIND \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*values \([\s\\]*"([^"]*)"}]
        regexp -start [lindex $group 0] $pattern $text -> slews values
        dict set own $kind [lindex [split $values ,] [lsearch -exact [split [string map {" " ""} $slews] ,] 0.0186]]
    }
    set hand [expr {1000 * ($output + [dict get $own fall_power])}]
    set swapped [expr {1000 * ($output + [dict get $own rise_power])}]
    lassign [row $report camux_mux2_1 "rise_power (fJ)" "18.6 ps, 10 fF"] - - stated label
    list $label [format %.2f $hand] [expr {abs($stated - $hand) <= 0.0051}] [expr {abs($stated - $swapped) > 0.05}] \
        [expr {abs($stated - 1000 * $output) > 4}]
} -result {{S when (A0 * !A1)} 13.49 1 1 1}

test kit-hand-1.1 {the kit's three-state delays at 18.6 ps and 10 fF are read at 10 fF plus Z's own capacitance for the edge} -body {
    set report [compare hand_ebufn -cells camux_ebufn_2]
    set text [common::read_file $excerpt Liberty]
    set start [string first "cell (sg13g2_ebufn_2)" $text]
    regexp -start $start {rise_capacitance : ([0-9.]+);} $text -> rise
    regexp -start $start {fall_capacitance : ([0-9.]+);} $text -> fall
    set found {}
    foreach {type kind own other} [list combinational cell_rise $rise $fall three_state_enable cell_fall $fall $rise] {
        set table [hand_table $text [string first "timing_type : $type;" $text $start] $kind]
        set hand [expr {1000 * [hand_interpolate $table 0.0186 [expr {0.01 + $own}]]}]
        set swapped [expr {1000 * [hand_interpolate $table 0.0186 [expr {0.01 + $other}]]}]
        set label [expr {$type eq "combinational" ? "$kind (ps)" : "$type $kind (ps)"}]
        set stated [lindex [row $report camux_ebufn_2 $label "18.6 ps, 10 fF"] 2]
        lappend found [format %.1f $hand] [expr {abs($stated - $hand) <= 0.051}] [expr {abs($stated - $swapped) > 1}]
    }
    set found
} -result {90.2 1 1 96.3 1 1}

# the rest of the report
test kit-report-1.0 {the first line says the report is generated, with its command and commit} -body {
    set line [lindex [split [compare first_line] \n] 0]
    set commit [exec git -C $root rev-parse --short HEAD]
    string match "Generated by `tclsh study/kit_comparison.tcl -ours * -kit * -cells camux_inv_1 -points *\
        -out *first_line.md` at commit $commit*. Edit the script, not this file." $line
} -result 1

test kit-report-1.1 {a filler cell has an area row and no section} -body {
    set report [compare fill -cells {camux_inv_1 camux_fill_1}]
    list [lindex [regexp -inline {\| camux_fill_1 \|[^\n]*} $report] 0] [string first "### camux_fill_1" $report]
} -result {{| camux_fill_1 | 1.61 | 0.48 | sg13g2_fill_1 | 1.81 | 0.48 | 0.89 |} -1}

# Both sides are read at 10 fF plus Z's own fall_capacitance, ours on its first column.
test kit-report-1.2 {enable delays are compared and an arc kind only the kit has is named} -body {
    set report [compare ebufn -cells camux_ebufn_2]
    list [row $report camux_ebufn_2 "three_state_enable cell_fall (ps)" "18.6 ps, 10 fF"] \
        [regexp -inline {[^\n]*three_state_disable[^\n]*} $report]
} -result {{611.0 TE_B 96.3 TE_B} {{sg13g2_ebufn_2 has three_state_disable arcs into Z and camux_ebufn_2 has none, so they are not compared.}}}

# The TE_B energy tables of both sides are far above their A tables, so taking them would show
# here. The kit's figures hold the own group of A.
test kit-report-1.3 {energies leave out the enable pin's internal_power} -body {
    set report [compare ebufn_energy -cells camux_ebufn_2]
    list [row $report camux_ebufn_2 "rise_power (fJ)" "18.6 ps, 10 fF"] \
        [row $report camux_ebufn_2 "fall_power (fJ)" "1280 ps, 160 fF"]
} -result {{1.11 A 13.09 A} {2.33 A 14.92 A}}

test kit-report-1.4 {the committed libraries and the kit's give a report for camux_inv_1} -body {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit_folder [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set out [file join $scratch committed.md]
    exec [info nameofexecutable] $script -cells camux_inv_1 -out $out \
        -ours [list [file join $root lib camux_tt_1p20V_25C.lib] [file join $root lib camux_ss_1p08V_125C.lib]] \
        -kit [list [file join $kit_folder sg13g2_stdcell_typ_1p20V_25C.lib] \
            [file join $kit_folder sg13g2_stdcell_slow_1p08V_125C.lib]] 2>@1
    set report [common::read_file $out report]
    list [regexp -all {\n## 1\.2 V, 25 C\n|\n## 1\.08 V, 125 C\n} $report] \
        [regexp -all -line {^\| (cell|rise|fall)_\w+ \((ps|fJ)\) \| } $report]
} -result {2 36}

cleanupTests
