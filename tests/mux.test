# Tests of benches/mux.tcl, the judge of the SSPD mux bench, and of the bench's CLK to Z delay

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests mux]
file delete -force $scratch
file mkdir $scratch
source [file join $root benches mux.tcl]
source [file join $root study bench.tcl]

set passing [common::read_file [file join $cases mux_pass.log] case]

# the passing log with one measure set, or dropped where value is empty
proc log_with {name value} {
    global passing scratch
    set lines {}
    set found 0
    foreach line [split $passing \n] {
        if {[regexp "^$name\\s+=" $line]} {
            set found 1
            if {$value eq ""} continue
            set line [format "%-20s=  %s" $name $value]
        }
        lappend lines $line
    }
    if {!$found} {
        error "the passing log has no $name"
    }
    set path [file join $scratch $name.log]
    common::write_file $path [join $lines \n]
    return $path
}

proc judged {path} {
    mux::figures [mux::measures $path]
}

test mux-pass {the passing log is judged correct} -body {
    dict get [judged [file join $cases mux_pass.log]] sspd_ok
} -result 1

test mux-delays {delays, their mean and balance come from the two CLK to Z measures} -body {
    set figures [judged [file join $cases mux_pass.log]]
    list [dict get $figures sspd_rise_ps] [dict get $figures sspd_fall_ps] [dict get $figures sspd_delay_ps] \
        [dict get $figures sspd_balance_pct]
} -result {160.50 171.27 165.89 6.491}

test mux-energy {Case 2 energy is the cell's supply charge times VDD} -body {
    dict get [judged [file join $cases mux_pass.log]] sspd_case2_fj
} -result 55.87

# 10% of 1.2 V is 0.12 V
test mux-end-high-11 {a 1 that ends 11% below VDD fails} -body {
    dict get [judged [log_with z_end_c2 1.068]] sspd_ok
} -result 0

test mux-end-high-9 {a 1 that ends 9% below VDD passes} -body {
    dict get [judged [log_with z_end_c2 1.092]] sspd_ok
} -result 1

test mux-end-low-11 {a 0 that ends 11% above VSS fails} -body {
    dict get [judged [log_with z_end_c4 0.132]] sspd_ok
} -result 0

test mux-end-low-9 {a 0 that ends 9% above VSS passes} -body {
    dict get [judged [log_with z_end_c4 0.108]] sspd_ok
} -result 1

test mux-held-high-11 {a held 1 that dips 11% fails though it ends right} -body {
    dict get [judged [log_with z_min_c3 1.068]] sspd_ok
} -result 0

test mux-held-low-11 {a held 0 that rises 11% fails though it ends right} -body {
    dict get [judged [log_with z_max_c6 0.132]] sspd_ok
} -result 0

test mux-held-low-9 {a held 0 that rises 9% passes} -body {
    dict get [judged [log_with z_max_c6 0.108]] sspd_ok
} -result 1

test mux-low-phase {a 1 that sags 11% in the low phase after it rose fails} -body {
    dict get [judged [log_with z_low_min_c7 1.068]] sspd_ok
} -result 0

test mux-unheld-cycle {the range over a switching cycle is not judged as held} -body {
    dict get [judged [log_with held_c3 0]] sspd_ok
} -result 1

test mux-margin-least-first {the least margin is reported when it comes first} -body {
    set path [log_with z_end_c2 1.056]
    set text [common::read_file $path case]
    regsub -line {^z_end_c7\s+=.*$} $text "z_end_c7            =  1.068" text
    common::write_file $path $text
    dict get [judged $path] sspd_margin_pct
} -result -2.00

test mux-margin-least-last {the least margin is reported when it comes last} -body {
    set path [log_with z_end_c2 1.068]
    set text [common::read_file $path case]
    regsub -line {^z_end_c7\s+=.*$} $text "z_end_c7            =  1.056" text
    common::write_file $path $text
    dict get [judged $path] sspd_margin_pct
} -result -2.00

test mux-missing {a missing measure fails the run} -body {
    judged [log_with z_end_c5 ""]
} -returnCodes error -result {mux: measure z_end_c5 is missing from the log}

test mux-missing-delay {a missing delay fails the run} -body {
    judged [log_with clk_z_fall ""]
} -returnCodes error -result {mux: measure clk_z_fall is missing from the log}

test mux-garbled {a garbled value counts as missing} -body {
    judged [log_with supply 1.2V]
} -returnCodes error -result {mux: measure supply is missing from the log}

test mux-bad-want {an expected value other than 0 or 1 fails} -body {
    judged [log_with want_c4 2]
} -returnCodes error -result {mux: want_c4 is 2, not 0 or 1}

test mux-no-log {a log that cannot be read fails} -body {
    mux::measures [file join $scratch nothing.log]
} -returnCodes error -match glob -result {mux: no log: *nothing.log cannot be read}

test mux-script-exit {the script exits non-zero on a missing measure} -body {
    catch {exec [info nameofexecutable] [file join $root benches mux.tcl] [log_with z_end_c5 ""] 2>@1} output
    set output
} -match glob -result {mux: measure z_end_c5 is missing from the log*child process exited abnormally}

# Runs of the bench at tt on the committed schematic, and on copies of it with deliberate changes
set netlists [list [file join $root cells camux_sspdmux8_1.spice] [file join $root cells camux_inv_1.spice]]
set schematic_text [common::read_file [file join $root cells camux_sspdmux8_1.spice] schematic]

# a copy of the schematic with lines replaced (pattern to text) or added before .ends
proc changed_copy {name replacements {added ""}} {
    global schematic_text scratch
    set text $schematic_text
    foreach {pattern replacement} $replacements {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "$name: no line of the schematic matches $pattern"
        }
    }
    if {$added ne ""} {
        regsub -line {^\.ends} $text "$added\n.ends" text
    }
    set path [file join $scratch $name.spice]
    common::write_file $path $text
    return $path
}

proc bench_jobs {name netlist corners} {
    global root scratch
    set jobs {}
    foreach corner $corners {
        set deck [bench::deck [file join $root benches mux.sp] [bench::corner $corner] \
            [list $netlist [file join $root cells camux_inv_1.spice]]]
        lappend jobs [dict create name $name/$corner folder [file join $scratch $name $corner] deck $deck]
    }
    return $jobs
}

# Second measurement: the bench's delays against CLK and Z crossings read from a plain transient
# of the same stimulus at tt.
set corner [bench::corner tt]
set deck [bench::deck [file join $root benches mux.sp] $corner $netlists]
set plain {}
foreach line [split $deck \n] {
    if {[regexp -nocase {^\s*\.(meas|end)\b} $line]} continue
    lappend plain $line
}
lappend plain .control run "wrdata crossings.txt v(clk) v(z)" .endc .end

# M6 as the schematic had it before review C1: a weak nMOS from DYN1 to DYN2 gated by H
set with_m6 [changed_copy with_m6 {} "XM6 DYN1 H DYN2 VSS sg13_lv_nmos w=0.15u l=0.50u ng=1"]
set results [bench::run [list \
    [dict create name bench folder [file join $scratch bench] deck $deck] \
    [dict create name plain folder [file join $scratch plain] deck [join $plain \n]] \
    {*}[bench_jobs with_m6 $with_m6 tt]] 2]

test mux-delay-second {CLK to Z from a plain transient agrees with the bench within 1 ps} -body {
    global results corner scratch
    set figures [mux::figures [dict get $results bench]]
    set rows [bench::wrdata [file join $scratch plain crossings.txt] 2]
    set half [expr {[dict get $corner vdd] / 2.0}]
    set rise [expr {1e12 * ([bench::crossing $rows 2 $half rise 2e-9] - [bench::crossing $rows 1 $half rise 1.9e-9])}]
    set fall [expr {1e12 * ([bench::crossing $rows 2 $half fall 4e-9] - [bench::crossing $rows 1 $half rise 3.9e-9])}]
    list [expr {abs($rise - [dict get $figures sspd_rise_ps]) < 1.0}] [expr {abs($fall - [dict get $figures sspd_fall_ps]) < 1.0}] \
        [expr {abs($rise - $fall) > 0.5}]
} -result {1 1 1}

# A selected path waiting in the low phase draws only leakage from the cell at tt. The copy with M6
# drains DYN1 through M6 into that path for the whole low phase.
test mux-low-phase-current {a path waiting for Case 1 draws under 1 uA from the cell at tt} -body {
    global results
    expr {[dict get [mux::figures [dict get $results bench]] sspd_low_phase_ua] < 1.0}
} -result 1

test mux-low-phase-current-m6 {with M6 from DYN1 to DYN2, the same wait draws over 1 uA} -body {
    global results
    expr {[dict get [mux::figures [dict get $results with_m6/tt]] sspd_low_phase_ua] > 1.0}
} -result 1

# Copies without a device of the paper's structure, each of which the bench should fail at some
# corner. Those it passes are listed misses (see misses.txt).
set mutants [dict create \
    no_feedthrough_drain {{^XM3 .*$} {} {^XM4 .*$} {}} \
    no_hold_leg {{^XG1N3 B H } {XG1N3 B VSS }} \
    ungated_g2 {{^XG2N3 G2N CLKB } {XG2N3 G2N VDD }}]
set corners {tt ss ff fs_hot sf_hot sf_cold}
set jobs {}
dict for {name replacements} $mutants {
    lappend jobs {*}[bench_jobs $name [changed_copy $name $replacements] $corners]
}
set mutant_results [bench::run $jobs 2]

dict for {name replacements} $mutants {
    test mux-mutant-$name "the bench fails the schematic with $name at some corner" -body {
        global mutant_results corners
        set passed {}
        foreach corner $corners {
            if {[dict get [mux::figures [dict get $mutant_results $name/$corner]] sspd_ok]} {
                lappend passed $corner
            }
        }
        expr {[llength $passed] < [llength $corners] ? "fails at some corner" : "passes at every corner"}
    } -result "fails at some corner"
}

cleanupTests
