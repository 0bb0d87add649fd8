# Tests of the unit test runner

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set suites [file join $here cases runner]

# Exit code and output of a command, without the note that exec adds on a non-zero exit
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

proc run_all {pdk_root} {
    global root suites
    run env PDK_ROOT=$pdk_root [info nameofexecutable] [file join $root tests all.tcl] runner_*.test $suites
}

test runner-kit {with the kit, a listed miss is reported and a skipped case fails} -body {
    lassign [run_all $env(PDK_ROOT)] code output
    list $code [lindex [split $output \n] end] [regexp {listed miss: runner-fail-1} $output] \
        [regexp {FAILED: runner-fail-2 \(skipped\)} $output] [regexp {does not exist} $output]
} -result {1 {7 passed, 1 failed} 1 1 0}

test runner-nokit {a missing kit is said once, fails, and counts the unrun cases} -body {
    lassign [run_all /tmp/nokit] code output
    list $code [regexp -all {the kit root /tmp/nokit/ihp-sg13g2 does not exist} $output] \
        [regexp {runner_kit.test stopped with 3 cases unrun} $output] [lindex [split $output \n] end]
} -result {1 1 1 {4 passed, 4 failed}}

test runner-unset {an unset kit root is said and fails} -body {
    lassign [run env -u PDK_ROOT [info nameofexecutable] [file join $root tests all.tcl] runner_pass.test $suites] \
        code output
    list $code [regexp -all {PDK_ROOT is not set} $output] [lindex [split $output \n] end]
} -result {1 1 {2 passed, 0 failed}}

test runner-garbled {a suite that gives no tcltest summary fails} -setup {
    set folder [file join $root build tests runner_garbled]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder runner_garbled.test] w]
    puts $channel "puts {++++ runner-garbled-1 PASSED}\nexit 0"
    close $channel
} -body {
    lassign [run [info nameofexecutable] [file join $root tests all.tcl] runner_garbled.test $folder] code output
    list $code [lindex [split $output \n] end]
} -result {1 {1 passed, 1 failed}}

cleanupTests
