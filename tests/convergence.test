# Tests of study/convergence.tcl, our Liberty against a converged run

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root study convergence.tcl]
set scratch [file join $root build tests convergence]
file delete -force $scratch
file mkdir $scratch
source [file join $root common common.tcl]

# characteriser on one test cell at one point, with the settings given
proc characterise {name cell args} {
    global root cases scratch
    exec [info nameofexecutable] [file join $root char characterise.tcl] -corner tt -cells $cell \
        -out [file join $scratch $name camux_tt_1p20V_25C.lib] -library [file join $cases char_cells.tcl] \
        -netlists [file join $cases char_netlists] -lefs [file join $cases char_lef] \
        -work [file join $scratch $name work] -jobs 2 -slews 0.05 -loads 0.005 {*}$args 2>@1
    return [file join $scratch $name work]
}

# Compares two case files, and returns the exit status and what was printed.
proc compare {first second args} {
    global script cases
    set status [catch {exec [info nameofexecutable] $script compare [file join $cases $first] \
        [file join $cases $second] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status [join $lines \n]]
}

# The line of one kind in a comparison's output, without the value pair
proc line {output kind} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $kind} {
            return [regsub { \(.*\)$} $line ""]
        }
    }
    return "no $kind line in: $output"
}

# limit
test conv-limit-1.0 {a transition 0.199% off passes} -body {
    lassign [compare conv_base.lib conv_inside.lib] status output
    list $status [line $output overall]
} -result {0 {overall                0.1990%  conv_inv_1 Y from A combinational rise_transition at 0.64, 0.16}}

test conv-limit-1.1 {a transition 0.201% off fails} -body {
    lassign [compare conv_base.lib conv_past.lib] status output
    list $status [line $output overall] [lindex [split $output \n] end]
} -result {1 {overall                0.2010%  conv_inv_1 Y from A combinational rise_transition at 0.64, 0.16} {convergence: 1 value moved by more than 0.2%}}

test conv-limit-1.2 {the limit is an option} -body {
    lindex [compare conv_base.lib conv_inside.lib -limit 0.198] 0
} -result 1

# largest difference
test conv-worst-1.0 {the largest difference wins with the larger value in the first file} -body {
    lassign [compare conv_base.lib conv_past.lib] status output
    list [line $output rise_transition] [line $output cell_fall]
} -result {{rise_transition        0.2010%  conv_inv_1 Y from A combinational rise_transition at 0.64, 0.16} {cell_fall              0.1498%  conv_inv_1 Y from A combinational cell_fall at 0.02, 0.001}}

test conv-worst-1.1 {the largest difference wins with the larger value in the second file} -body {
    lassign [compare conv_past.lib conv_base.lib] status output
    list $status [line $output rise_transition] [line $output cell_fall]
} -result {1 {rise_transition        0.2010%  conv_inv_1 Y from A combinational rise_transition at 0.64, 0.16} {cell_fall              0.1498%  conv_inv_1 Y from A combinational cell_fall at 0.02, 0.001}}

# floor
test conv-floor-1.0 {an energy of 1e-6 pJ that doubles is held to the floor} -body {
    lassign [compare conv_base.lib conv_inside.lib] status output
    line $output rise_power
} -result {rise_power             0.1000%  conv_inv_1 Y from A rise_power at 0.64, 0.16}

test conv-floor-1.1 {without a floor the same energy fails} -body {
    lassign [compare conv_base.lib conv_inside.lib -floor 0] status output
    list $status [line $output overall]
} -result {1 {overall               50.0000%  conv_inv_1 Y from A rise_power at 0.64, 0.16}}

# failures
test conv-fail-1.0 {a table missing from the second file fails} -body {
    compare conv_base.lib conv_missing.lib
} -match glob -result {1 {convergence: conv_inv_1 Y from A combinational fall_transition at 0.02, 0.001 is only in *conv_base.lib}}

test conv-fail-1.1 {a table missing from the first file fails} -body {
    compare conv_missing.lib conv_base.lib
} -match glob -result {1 {convergence: conv_inv_1 Y from A combinational fall_transition at 0.02, 0.001 is only in *conv_base.lib}}

test conv-fail-2.0 {a missing file fails} -body {
    compare conv_base.lib conv_absent.lib
} -match glob -result {1 {convergence: *conv_absent.lib cannot be read}}

test conv-fail-2.1 {a word among the values fails} -body {
    compare conv_base.lib conv_garbled.lib
} -match glob -result {1 {convergence: garbled Liberty: * fall_transition at 0.64, 0.16 in *conv_garbled.lib holds "O.7", which is no number}}

test conv-fail-2.2 {a file cut short fails} -body {
    compare conv_cut.lib conv_base.lib
} -match glob -result {1 {convergence: garbled Liberty in *conv_cut.lib: Liberty group * is cut short}}

test conv-fail-3.0 {a limit that is no number fails} -body {
    compare conv_base.lib conv_base.lib -limit 0.2%
} -result {1 {convergence: -limit takes a number of at least zero, not "0.2%"}}

# The load index of a three-state output holds its own capacitance, which moves with the settings.
proc shifted {name from to} {
    global cases scratch
    set path [file join $scratch $name.lib]
    common::write_file $path [string map [list $from $to] [common::read_file [file join $cases conv_base.lib] Liberty]]
    return $path
}

test conv-index-1.0 {a load index moved by a hair is compared entry by entry} -body {
    lassign [compare conv_base.lib [shifted hair {"0.001, 0.16"} {"0.0010001, 0.16001"}]] status output
    list $status [line $output index_2] [line $output cell_rise]
} -result {0 {index_2                0.0100%  conv_inv_1 Y from A combinational cell_rise index_2 entry 1} {cell_rise              0.0000%  conv_inv_1 Y from A combinational cell_rise at 0.02, 0.001}}

test conv-index-1.1 {a load index moved past the limit fails} -body {
    lassign [compare conv_base.lib [shifted far {"0.001, 0.16"} {"0.001, 0.2"}]] status output
    list $status [line $output index_2] [lindex [split $output \n] end]
} -result {1 {index_2               20.0000%  conv_inv_1 Y from A combinational cell_rise index_2 entry 2} {convergence: 6 values moved by more than 0.2%}}

# settings
test conv-settings-1.0 {the reference settings reach the table, three-state, leakage and capacitance decks} -body {
    set work [characterise reference char_einv_1 -reltol 1e-5 -trtol 0.15 -ramp_steps 500 -longest_step 20e-12]
    set found {}
    foreach deck [lsort [glob [file join $work * * * deck.sp]]] {
        set text [common::read_file $deck deck]
        regexp -line {^\.option .*$} $text option
        set steps [regexp -all -inline -line {^(?:let tmax|if tmax) .*$} $text]
        if {[regexp -line {^tran .* (\S+)$} $text -> step] && ![llength $steps]} {
            lappend steps $step
        }
        lappend found [list [file tail [file dirname $deck]] $option $steps]
    }
    join $found \n
} -result {A_EN1 {.option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15} {{let tmax = ramp / 500} {if tmax gt 20e-12} {let tmax = 20e-12}}
EN_A0 {.option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15} {{let tmax = ramp / 500} {if tmax gt 20e-12} {let tmax = 20e-12}}
EN_A1 {.option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15} {{let tmax = ramp / 500} {if tmax gt 20e-12} {let tmax = 20e-12}}
capacitance_Z {.option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15} 1.667e-13
leakage {.option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15} {}}

test conv-settings-1.1 {a setting that is no number fails} -body {
    characterise word char_inv_1 -reltol 1e-5x
} -returnCodes error -match glob -result {*-reltol takes a number above zero, not "1e-5x"*}

test conv-settings-1.2 {a ramp of no steps fails} -body {
    characterise none char_inv_1 -ramp_steps 0
} -returnCodes error -match glob -result {*-ramp_steps takes a number above zero, not "0"*}

cleanupTests
