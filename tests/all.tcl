#!/usr/bin/env tclsh
# Runs every tests/*.test file and closes on the line "N passed, N failed".
# A case named in tests/misses.txt that fails is reported as a listed miss
# and does not fail the run; a listed case that passes is reported too.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

set listed {}
set missFile [file join $here misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set misses {}
set fixed {}
set broken {}

foreach file [lsort [glob -nocomplain -directory $here $pattern]] {
    set log [file join [pwd] build tests [file rootname [file tail $file]].out]
    file mkdir [file dirname $log]
    set status [catch {exec [info nameofexecutable] $file -verbose pse >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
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
    if {$seen == 0 || ($status && ![regexp {Failed\s+[1-9]} $text])} {
        incr failed
        lappend broken "[file tail $file] (no result: see $log)"
    }
    puts [format "%-28s %s" [file tail $file] [lindex [regexp -inline {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $text] 0]]
}

foreach name $misses { puts "listed miss: $name" }
foreach name $fixed { puts "listed miss now passes, remove it from tests/misses.txt: $name" }
foreach name $broken { puts "FAILED: $name" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
