#!/usr/bin/env tclsh
# Unit test runner

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common common.tcl]
set pattern [expr {[llength $argv] > 0 ? [lindex $argv 0] : "*.test"}]
set folder [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : $here}]

# Cases declared in a suite, for counting those of a suite that stopped early.
# A test inside a loop counts once, so this is a floor.
proc declared {file} {
    llength [regexp -all -inline -line {^\s*test\s+\S+} [common::read_file $file suite]]
}

proc cases {count} {
    expr {$count == 1 ? "1 case" : "$count cases"}
}

# listed misses
set listed {}
set miss_file [file join $folder misses.txt]
if {[file exists $miss_file]} {
    foreach line [split [common::read_file $miss_file {list of misses}] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [lindex $line 0]
    }
}

set passed 0
set failed 0
set misses {}
set fixed {}
set broken {}

# the kit
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set kit [file join $pdk_root ihp-sg13g2]
if {$pdk_root eq ""} {
    puts "PDK_ROOT is not set, so every case that needs the kit will fail"
    lappend broken "PDK_ROOT (not set)"
} elseif {![file isdirectory $kit]} {
    puts "the kit root $kit does not exist, so every case that needs the kit will fail"
    lappend broken "$kit (does not exist)"
}

# suites
foreach file [lsort [glob -nocomplain -directory $folder $pattern]] {
    set log [file join [pwd] build tests [file rootname [file tail $file]].out]
    file mkdir [file dirname $log]
    set status [catch {exec [info nameofexecutable] $file -verbose pse >& $log} message]
    set text [common::read_file $log {suite log}]
    set seen 0
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr seen
            if {$name in $listed} { lappend fixed $name }
            incr passed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            # a case that cannot run is a failure, never a silent skip
            incr seen
            incr failed
            lappend broken "$name (skipped)"
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            incr seen
            if {$name in $listed} {
                lappend misses $name
            } else {
                incr failed
                lappend broken $name
            }
        }
    }
    set total [regexp -inline {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $text]
    if {$total eq "" || $seen == 0 || ($status && ![regexp {Failed\s+[1-9]} $text])} {
        # the suite stopped early: every case it did not report fails
        set unrun [expr {max([declared $file] - $seen, 1)}]
        incr failed $unrun
        lappend broken "[file tail $file] stopped with [cases $unrun] unrun (see $log)"
        set total [list "stopped after [cases $seen]"]
    }
    puts [format "%-28s %s" [file tail $file] [lindex $total 0]]
}

foreach name $misses { puts "listed miss: $name" }
foreach name $fixed { puts "listed miss now passes, remove it from tests/misses.txt: $name" }
foreach name $broken { puts "FAILED: $name" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
