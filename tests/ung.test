# Tests of benches/ung.sp: its pulse width against a plain run, and its search on stand-ins of known answer

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests ung]
file delete -force $scratch
file mkdir $scratch
source [file join $root study bench.tcl]

set bench [file join $root benches ung.sp]
set inverter [file join $root cells camux_inv_1.spice]
set corner [bench::corner fs_hot]
set vdd [dict get $corner vdd]

# The deck bisects ten times after its probe at the supply, so its bracket is the supply over 1024.
set steps 10
set bracket_mv [expr {1000.0 * $vdd / 1024}]

# Netlist of the stand-in with its law: Z = min(VDD - short, gain * (D0 - offset)), at least 0.
# With clean = 0, Z stays low through the clean cycles.
proc standin {name gain offset {short 0} {clean 1}} {
    global scratch cases
    set path [file join $scratch $name.spice]
    common::write_file $path ".param ung_gain = $gain ung_offset = $offset ung_short = $short ung_clean = $clean
.include \"[file join $cases ung_standin.spice]\"
"
    return $path
}

# Unity gain of the stand-in's law (V), where gain * (A - offset) = A
proc known {gain offset} {
    expr {$gain * $offset / ($gain - 1.0)}
}

proc bench_job {name netlists} {
    global scratch bench corner
    dict create name $name folder [file join $scratch $name] deck [bench::deck $bench $corner $netlists]
}

# plain transient of xinv alone, written apart from the bench
proc plain_job {} {
    global scratch inverter corner vdd
    set models [file join [bench::models] cornerMOSlv.lib]
    set deck "* camux_inv_1 driving four camux_inv_1
.lib \"$models\" mos_[dict get $corner process]
.temp [dict get $corner temp]
.include \"$inverter\"
vsupply supply 0 $vdd
vin in 0 pwl(0 0 150p 0 200p $vdd 900p $vdd 950p 0)
xdrive in a supply 0 camux_inv_1
"
    foreach index {1 2 3} {
        append deck "xside$index a side$index supply 0 camux_inv_1\n"
    }
    append deck "xinv a y supply 0 camux_inv_1\n"
    foreach index {1 2 3 4} {
        append deck "xload$index y load$index supply 0 camux_inv_1\n"
    }
    append deck ".control
tran 1p 1.6n
wrdata y.txt v(y)
.endc
.end
"
    dict create name plain folder [file join $scratch plain] deck $deck
}

# every run at once, two at a time
set jobs [list \
    [plain_job] \
    [bench_job cell [list [file join $root cells camux_sspdmux8_1.spice] $inverter]] \
    [bench_job linear [list [standin linear 3 0.5] $inverter]] \
    [bench_job comparator [list [standin comparator 1000 0.6] $inverter]] \
    [bench_job inside [list [standin inside 1000 [expr {$vdd - 0.003}]] $inverter]] \
    [bench_job past [list [standin past 1000 [expr {$vdd + 0.003}]] $inverter]] \
    [bench_job weak [list [standin weak 0.9 0] $inverter]] \
    [bench_job short [list [standin short 1000 0.8 0.005] $inverter]] \
    [bench_job low [list [standin low 1000 0.004] $inverter]] \
    [bench_job dead [list [standin dead 0 0 0 0] $inverter]] \
    [bench_job stuck [list [standin stuck 3 0.5] [file join $cases ung_stuck_inv_1.spice]]]]
set finished [char::run::pool $jobs 2]

proc folder {name} {
    global scratch finished
    set folder [file join $scratch $name]
    if {![dict exists $finished $folder]} {
        error "ung: $name was not run, after an earlier run failed"
    }
    if {[dict get $finished $folder] ne "ok"} {
        error "ung: $name: [dict get $finished $folder]"
    }
    return $folder
}

# Figures of a bench log, with immune (0 or 1), the number of search steps and the last bracket.
# A log with an ngspice error, a failed measure or a missing figure fails.
proc figures {log} {
    set fault [char::run::log_faults $log]
    if {[llength $fault]} {
        error "ung: [lindex $fault 1]"
    }
    set values [bench::measures $log]
    foreach name {pulse_ps pulse_rise_ps pulse_fall_ps sspd_mv} {
        if {![dict exists $values $name]} {
            error "ung: no $name in $log"
        }
    }
    set text [common::read_file $log "ngspice log"]
    dict set values immune [regexp -line {^ung: camux_sspdmux8_1 is immune to this pulse} $text]
    dict set values steps [llength [regexp -all -line -inline {^ung: step \d+ puts} $text]]
    if {[regexp -line {^ung: Z follows D0 from between (\S+) and (\S+) mV$} $text -> low high]} {
        dict set values low_mv $low
        dict set values high_mv $high
    }
    return $values
}

proc run_figures {name} {
    figures [file join [folder $name] ngspice.log]
}

# 20% to 80% transitions (ps) of the plain run, read from its wrdata
proc plain_transitions {} {
    global vdd
    set path [file join [folder plain] y.txt]
    set rows [bench::wrdata $path 1]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    dict create \
        rise [expr {1e12 * ([bench::crossing $rows 1 $high rise] - [bench::crossing $rows 1 $low rise])}] \
        fall [expr {1e12 * ([bench::crossing $rows 1 $low fall] - [bench::crossing $rows 1 $high fall])}]
}

proc near {value expected within} {
    if {abs($value - $expected) > $within} {
        return "$value, not $expected within $within"
    }
    return ok
}

# pulse width
test ung-width-1.0 {the rising transition matches the plain run within 3%} -body {
    set plain [dict get [plain_transitions] rise]
    near [dict get [run_figures cell] pulse_rise_ps] $plain [expr {0.03 * $plain}]
} -result ok

test ung-width-1.1 {the falling transition matches the plain run within 3%} -body {
    set plain [dict get [plain_transitions] fall]
    near [dict get [run_figures cell] pulse_fall_ps] $plain [expr {0.03 * $plain}]
} -result ok

test ung-width-1.2 {the pulse is the larger of the plain run's two transitions} -body {
    set plain [tcl::mathfunc::max {*}[dict values [plain_transitions]]]
    near [dict get [run_figures cell] pulse_ps] $plain [expr {0.03 * $plain}]
} -result ok

test ung-width-1.3 {the plain run's edges differ by more than the tolerance, so a swapped edge shows} -body {
    set plain [plain_transitions]
    set rise [dict get $plain rise]
    set fall [dict get $plain fall]
    expr {abs($rise - $fall) > 0.06 * max($rise, $fall)}
} -result 1

test ung-width-1.4 {an unparsed line in the wrdata fails} -setup {
    set saved [common::read_file [file join [folder plain] y.txt] wrdata]
    common::write_file [file join [folder plain] y.txt] "[string trimright $saved]\n1.0e-9 garbled\n"
} -body {
    plain_transitions
} -cleanup {
    common::write_file [file join [folder plain] y.txt] $saved
} -returnCodes error -match glob -result {bench: unparsed line in *y.txt: "1.0e-9 garbled"}

# the committed cell
test ung-cell-1.0 {the cell's run prints every figure} -body {
    set values [run_figures cell]
    expr {[dict get $values sspd_mv] > 0 && [dict get $values sspd_mv] <= 1000 * $vdd}
} -result 1

# amplitude search on stand-ins
test ung-search-1.0 {gain 3 past 0.5 V reaches unity at 750 mV} -body {
    set values [run_figures linear]
    list [near [dict get $values sspd_mv] [expr {1000 * [known 3 0.5]}] $bracket_mv] [dict get $values immune]
} -result {ok 0}

test ung-search-1.1 {the search stops after its probe at the supply and ten halvings} -body {
    set values [run_figures linear]
    list [dict get $values steps] [near [expr {[dict get $values high_mv] - [dict get $values low_mv]}] $bracket_mv 0.01]
} -result [list [expr {$steps + 1}] ok]

test ung-search-1.2 {a comparator at 600 mV} -body {
    set values [run_figures comparator]
    list [near [dict get $values sspd_mv] [expr {1000 * [known 1000 0.6]}] $bracket_mv] [dict get $values immune]
} -result {ok 0}

test ung-search-1.3 {a comparator 3 mV under the supply is found, not immune} -body {
    set values [run_figures inside]
    list [near [dict get $values sspd_mv] [expr {1000 * [known 1000 [expr {$vdd - 0.003}]]}] $bracket_mv] [dict get $values immune]
} -result {ok 0}

test ung-search-1.4 {a comparator 3 mV over the supply is immune and prints the supply after one probe} -body {
    set values [run_figures past]
    list [expr {[dict get $values sspd_mv] == 1000 * $vdd}] [dict get $values immune] [dict get $values steps]
} -result {1 1 1}

test ung-search-1.5 {a gain of 0.9 is immune} -body {
    set values [run_figures weak]
    list [expr {[dict get $values sspd_mv] == 1000 * $vdd}] [dict get $values immune]
} -result {1 1}

test ung-search-1.6 {a Z that flips to 5 mV under its rail is not taken as immune} -body {
    set values [run_figures short]
    list [near [dict get $values sspd_mv] [expr {1000 * [known 1000 0.8]}] $bracket_mv] [dict get $values immune]
} -result {ok 0}

test ung-search-1.7 {a comparator at 4 mV, the first bracket above zero} -body {
    set values [run_figures low]
    list [near [dict get $values sspd_mv] [expr {1000 * [known 1000 0.004]}] $bracket_mv] [dict get $values immune]
} -result {ok 0}

# runs that must not give a figure
test ung-fail-1.0 {a cell that never evaluates prints no figure, rather than passing as immune} -body {
    set log [file join [folder dead] ngspice.log]
    set text [common::read_file $log log]
    list [regexp -line {^sspd_mv\s*=} $text] [regexp -line {^ung: Z did not rise in cycle 1} $text] [catch {figures $log} message] $message
} -match glob -result {0 1 1 {ung: no pulse_ps in *dead*ngspice.log}}

test ung-fail-1.1 {an inverter that never switches fails on its measure} -body {
    figures [file join [folder stuck] ngspice.log]
} -returnCodes error -match glob -result {ung: a measurement failed in *stuck*ngspice.log: *measure*inv_rise*}

test ung-fail-1.2 {the stuck inverter's run prints no figure} -body {
    regexp -line {^(sspd_mv|pulse_ps)\s*=} [common::read_file [file join [folder stuck] ngspice.log] log]
} -result 0

test ung-fail-1.3 {a log without sspd_mv fails} -setup {
    set text [common::read_file [file join [folder cell] ngspice.log] log]
    set cut [file join $scratch cut.log]
    common::write_file $cut [regsub -all -line {^sspd_mv\s*=.*$} $text ""]
} -body {
    figures $cut
} -returnCodes error -match glob -result {ung: no sspd_mv in *cut.log}

test ung-fail-1.4 {a missing log fails} -body {
    figures [file join $scratch no_such.log]
} -returnCodes error -match glob -result {ung: ngspice left no log at *no_such.log}

cleanupTests
