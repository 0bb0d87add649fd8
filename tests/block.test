# Tests of the readport block: its gate-level bench on the routed netlist, and the bench's own judgement

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root blocks readport simulate.tcl]

set models [file join $root build verilog]
set work [file join $root build tests block]
set netlist [file join $root blocks readport readport.v]

# a copy of the readport netlist with one of the planted bugs in tests/cases
proc planted {name} {
    global root cases work
    set folder [file join $work planted-$name]
    file delete -force $folder
    file mkdir [file join $folder blocks readport]
    file copy [file join $root blocks readport readport.v] [file join $folder blocks readport]
    exec patch -s -d $folder -p1 -i [file join $cases readport_$name.patch]
    return [file join $folder blocks readport readport.v]
}

proc summary {checks errors} {
    return "readport_tb: checks=$checks errors=$errors\nreadport_tb.v:102: \$finish called at 2178000 (1ps)"
}

# the built block and the netlist it came from
test block-routed {the routed netlist reads every word and never has both enables of a bit line low} -body {
    set result [gate::judge [gate::simulate [file join $root build block 6_final.v] $models $work]]
    dict with result {list $checks $errors $pass}
} -result {1056 0 1}

test block-netlist {the hand netlist passes the same bench} -body {
    set result [gate::judge [gate::simulate $netlist $models $work]]
    dict with result {list $checks $errors $pass}
} -result {1056 0 1}

# planted netlist bugs
test block-planted-mux-swap {swapped data inputs of one multiplexer fail} -body {
    set output [gate::simulate [planted mux_swap] $models $work]
    set result [gate::judge $output]
    list [dict get $result pass] [expr {[dict get $result errors] > 0}] \
        [regexp {word 6, q = } $output] [regexp {both drivers} $output]
} -result {0 1 1 0}

test block-planted-shared-enable {two drivers of one bit line on one enable fail as contention} -body {
    set output [gate::simulate [planted shared_enable] $models $work]
    set result [gate::judge $output]
    list [dict get $result pass] [regexp {both drivers of bitline\[3\] enabled} $output]
} -result {0 1}

test block-planted-addr {a select taken from addr[0] rather than its inverse fails} -body {
    set output [gate::simulate [planted addr_straight] $models $work]
    set result [gate::judge $output]
    list [dict get $result pass] [regexp {word 0, q = } $output]
} -result {0 1}

# inputs that cannot run
test block-missing-netlist {a missing netlist fails} -body {
    gate::simulate [file join $cases no_such_netlist.v] $models $work
} -returnCodes error -match glob -result {no netlist: *}

test block-garbled-netlist {a netlist cut short fails in iverilog} -body {
    set text [common::read_file $netlist netlist]
    set cut [file join $work garbled.v]
    file mkdir $work
    common::write_file $cut [string range $text 0 [expr {[string length $text] / 2}]]
    gate::simulate $cut $models $work
} -returnCodes error -match glob -result {iverilog failed on *}

test block-missing-models {a folder with no cell models fails} -body {
    gate::simulate $netlist [file join $cases no_such_models] $work
} -returnCodes error -match glob -result {no cell models in *}

# the judgement
test block-judge-pass {the expected count with no errors passes} -body {
    dict get [gate::judge [summary 1056 0]] pass
} -result 1

test block-judge-one-error {one error fails} -body {
    set result [gate::judge "readport_tb: error at 5 ps, read: word 0, q = 0001, expected 0000\n[summary 1056 1]"]
    list [dict get $result pass] [dict get $result problems]
} -result {0 {{1 errors}}}

test block-judge-one-short {one check fewer than the stimulus makes fails} -body {
    dict get [gate::judge [summary 1055 0]] problems
} -result {{1055 checks where the stimulus makes 1056}}

test block-judge-one-over {one check more than the stimulus makes fails} -body {
    dict get [gate::judge [summary 1057 0]] problems
} -result {{1057 checks where the stimulus makes 1056}}

test block-judge-no-summary {output with no summary fails} -body {
    gate::judge "readport_tb.v:102: \$finish called at 2178000 (1ps)"
} -returnCodes error -result {the bench printed 0 summary lines, not one}

test block-judge-two-summaries {output with two summaries fails} -body {
    gate::judge "[summary 1056 0]\n[summary 1056 0]"
} -returnCodes error -result {the bench printed 2 summary lines, not one}

test block-judge-unparsed {an unknown line fails} -body {
    gate::judge "VCD info: dumpfile readport.vcd opened\n[summary 1056 0]"
} -returnCodes error -match glob -result {unparsed line from the bench: VCD info*}

test block-judge-count-mismatch {an error count that differs from the error lines fails} -body {
    gate::judge [summary 1056 2]
} -returnCodes error -result {the bench counted 2 errors and printed 0}

cleanupTests
