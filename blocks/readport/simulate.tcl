#!/usr/bin/env tclsh
# Gate-level simulation of the readport slice in Icarus Verilog

namespace eval gate {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench [file join $root blocks readport readport_tb.v]
    # four data patterns, eight words, and for each read one check, four
    # flips of the selected bits and 28 of the other words' bits
    variable expected [expr {4 * 8 * (1 + 4 + 28)}]
    variable runs 0
}

source [file join $gate::root common common.tcl]

proc gate::usage {} {
    return "usage: simulate.tcl -netlist FILE.v \[-models DIR\] \[-work DIR\]"
}

# Compiles and runs the bench in a folder of its own, and returns what vvp printed.
proc gate::simulate {netlist models work} {
    variable bench
    variable runs

    if {![file isfile $netlist]} {
        error "no netlist: $netlist does not exist"
    }
    set cells [lsort [glob -nocomplain -directory $models camux_*.v]]
    if {[llength $cells] == 0} {
        error "no cell models in $models"
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    set folder [file join $work run-[pid]-[incr runs]]
    file delete -force $folder
    file mkdir $folder
    set image [file join $folder readport_tb.vvp]
    if {[catch {exec iverilog -g2012 -gspecify -o $image $bench $netlist {*}$cells 2>@1} message]} {
        error "iverilog failed on $netlist: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

# Reads what the bench printed. Every line must be known, the summary must
# come exactly once, and its error count must match the error lines.
proc gate::judge {output} {
    variable expected

    set summaries {}
    set error_lines 0
    foreach line [split [string trim $output] \n] {
        if {[regexp {^readport_tb: checks=(\d+) errors=(\d+)$} $line -> checks errors]} {
            lappend summaries [list $checks $errors]
        } elseif {[regexp {^readport_tb: error at } $line]} {
            incr error_lines
        } elseif {[regexp {: \$finish called at \d+ } $line]} {
            continue
        } else {
            error "unparsed line from the bench: $line"
        }
    }
    if {[llength $summaries] != 1} {
        error "the bench printed [llength $summaries] summary lines, not one"
    }
    lassign [lindex $summaries 0] checks errors
    if {$errors != $error_lines} {
        error "the bench counted $errors errors and printed $error_lines"
    }
    set problems {}
    if {$checks != $expected} {
        lappend problems "$checks checks where the stimulus makes $expected"
    }
    if {$errors > 0} {
        lappend problems "$errors errors"
    }
    return [dict create checks $checks errors $errors pass [expr {[llength $problems] == 0}] \
        problems $problems]
}

proc gate::run {arguments} {
    variable root
    set options [common::options $arguments [list \
        -models [file join $root build verilog] \
        -work [file join $root build block sim]] {-netlist} [usage]]
    set result [judge [simulate [dict get $options -netlist] [dict get $options -models] \
        [dict get $options -work]]]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gate::run $argv} result]} {
        puts stderr "simulate: $result"
        exit 1
    }
    puts "readport gate-level simulation: [dict get $result checks] checks, [dict get $result errors] errors"
    if {![dict get $result pass]} {
        puts stderr "simulate: [join [dict get $result problems] {; }]"
        exit 1
    }
}
