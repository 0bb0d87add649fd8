# Tests of study/sizing.tcl, the keeper and pull-up widths of the SSPD multiplexer

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root study sizing.tcl]
set schematic [file join $root cells camux_sspdmux8_1.spice]
set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch
source [file join $root common common.tcl]
source $script

# Runs the script, and returns the exit status, stdout and stderr.
proc sizing {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status [join $lines \n]]
}

proc last_line {text} {
    return [lindex [split $text \n] end]
}

# made-up runs

proc result {ok {first ""} {rise ""} {fall ""} {least 5.0}} {
    return [dict create ok $ok least $least first $first rise $rise fall $fall energy 50.0]
}

proc passing {rise fall} {
    return [dict create tt [result 1 "" $rise $fall] sf_hot [result 1] sf_cold [result 1]]
}

# Grid widths of a pMOS of one finger, 0.15 to 10 um
set widths {}
for {set width 150} {$width <= 10000} {incr width 5} {
    lappend widths $width
}

# The rise barely moves with M1 and the fall falls with it. They meet at 0.7016 um.
proc smooth {width} {
    set w [expr {$width / 1000.0}]
    return [passing [expr {150 + 10 * $w}] [expr {100 + 40 / $w}]]
}

# The rise and fall swap between 0.70 and 0.705 um, each step off by the given share.
proc step_function {offset width} {
    if {$width <= 700} {
        return [passing [expr {100 - $offset}] [expr {100 + $offset}]]
    }
    return [passing [expr {100 + $offset}] [expr {100 - $offset}]]
}

# smooth, with Case 2 failing at tt above 2 um and Case 3 below 0.3 um
proc failing_ends {width} {
    set results [smooth $width]
    if {$width > 2000} {
        dict set results tt [result 0 3 150 4000 -40]
    } elseif {$width < 300} {
        dict set results tt [result 0 4 150 1200 -30]
    }
    return $results
}

# smooth, with Case 2 failing at sf_cold at every width
proc refused {width} {
    set results [smooth $width]
    dict set results sf_cold [result 0 3 "" "" -2.0]
    return $results
}

# smooth, with Case 1 failing at one corner at every width
proc keeper_wins {corner width} {
    set results [smooth $width]
    dict set results $corner [result 0 2 "" "" -80]
    return $results
}

proc found_balance {evaluate found} {
    set tt [dict get [{*}$evaluate [dict get $found width]] tt]
    format %.2f [sizing::balance [dict get $tt rise] [dict get $tt fall]]
}

# balance
test sizing-balance-1.0 {rise and fall 1.98% apart are balanced} -body {
    set verdict [sizing::verdict [passing 100.99 99.01]]
    list [format %.2f [dict get $verdict balance]] [dict get $verdict inside] [dict get $verdict accepted]
} -result {1.98 1 1}

test sizing-balance-1.1 {rise and fall 2.02% apart are not} -body {
    set verdict [sizing::verdict [passing 101.01 98.99]]
    list [format %.2f [dict get $verdict balance]] [dict get $verdict inside] [dict get $verdict accepted]
} -result {2.02 0 0}

test sizing-balance-1.2 {a fall faster than the rise narrows M1, a slower one widens it} -body {
    list [dict get [sizing::verdict [passing 160 150]] lean] [dict get [sizing::verdict [passing 150 160]] lean]
} -result {down up}

test sizing-balance-1.3 {a balanced width that fails at sf is not accepted} -body {
    set verdict [sizing::verdict [refused 700]]
    list [dict get $verdict inside] [dict get $verdict accepted] [dict get $verdict failure]
} -result {1 0 {sf_cold {Case 2}}}

# worst of two
test sizing-worse-1.0 {the worse corner is kept with it second} -body {
    lindex [sizing::worse [list sf_hot [result 0 3 "" "" -1.0]] [list sf_cold [result 0 3 "" "" -4.0]]] 0
} -result sf_cold

test sizing-worse-1.1 {the worse corner is kept with it first} -body {
    lindex [sizing::worse [list sf_cold [result 0 3 "" "" -4.0]] [list sf_hot [result 0 3 "" "" -1.0]]] 0
} -result sf_cold

test sizing-worse-1.2 {a verdict names the worse check corner, sf_cold the worse} -body {
    set results [passing 100 100]
    dict set results sf_hot [result 0 3 "" "" -1.0]
    dict set results sf_cold [result 0 4 "" "" -6.0]
    dict get [sizing::verdict $results] failure
} -result {sf_cold {Case 3}}

test sizing-worse-1.3 {a verdict names the worse check corner, sf_hot the worse} -body {
    set results [passing 100 100]
    dict set results sf_hot [result 0 4 "" "" -6.0]
    dict set results sf_cold [result 0 3 "" "" -1.0]
    dict get [sizing::verdict $results] failure
} -result {sf_hot {Case 3}}

# M1 bisection on made-up delays
test sizing-m1-1.0 {a smooth pair of delays is balanced within 2%} -body {
    set found [sizing::bisect_m1 $widths smooth]
    set balance [found_balance smooth $found]
    list [dict exists $found reason] [expr {$balance <= 2.0}] \
        [expr {abs([dict get $found width] - 701.6) < 20}]
} -result {0 1 1}

test sizing-m1-1.1 {failures at tt at either end steer the bisection} -body {
    set found [sizing::bisect_m1 $widths failing_ends]
    list [dict exists $found reason] [expr {[found_balance failing_ends $found] <= 2.0}]
} -result {0 1}

test sizing-m1-1.2 {a step just inside 2% is accepted} -body {
    set found [sizing::bisect_m1 $widths {step_function 0.99}]
    list [dict exists $found reason] [found_balance {step_function 0.99} $found]
} -result {0 1.98}

test sizing-m1-2.0 {a step just outside 2% is not reached} -body {
    dict get [sizing::bisect_m1 $widths {step_function 1.01}] reason
} -result {the balance was not reached within the width range 0.15 to 10.00 um: M1 = 0.70 um is 2.02% off, M1 = 0.705 um is 2.02% off}

test sizing-m1-2.1 {a delay pair that never meets is not reached} -body {
    dict get [sizing::bisect_m1 $widths {step_function 20}] reason
} -match glob -result {the balance was not reached within the width range 0.15 to 10.00 um: M1 = * um is *% off}

test sizing-m1-2.2 {every balanced width refused at sf is infeasible} -body {
    dict get [sizing::bisect_m1 $widths refused] reason
} -match glob -result {Case 2 fails at sf_cold with M1 = * um, balanced to *%, and no other width tried within 2% passes}

test sizing-m1-2.3 {Case 1 failing at tt ends the search at once} -body {
    set found [sizing::bisect_m1 $widths {keeper_wins tt}]
    dict get $found reason
} -result {Case 1 fails at tt with M1 = 5.075 um, and M1 is off in that case}

test sizing-m1-2.4 {Case 1 failing at sf_hot ends the search at once} -body {
    dict get [sizing::bisect_m1 $widths {keeper_wins sf_hot}] reason
} -result {Case 1 fails at sf_hot with M1 = 5.075 um, and M1 is off in that case}

# M2 bisection on made-up K
test sizing-k-1.0 {K in proportion to the width reaches 0.5} -body {
    sizing::bisect_k $widths 0.5 {apply {{width} {expr {$width / 710.0}}}}
} -result {355 0.5}

test sizing-k-1.1 {a K past the widest M2 fails} -body {
    sizing::bisect_k $widths 20 {apply {{width} {expr {$width / 710.0}}}}
} -returnCodes error -result {no M2 width on the 5 nm grid gives K = 20 within 1%: M2 = 10.00 um gives K = 14.0845}

test sizing-k-1.2 {a K that jumps past 1% between grid widths fails} -body {
    sizing::bisect_k $widths 0.5 {apply {{width} {expr {$width < 400 ? 0.49 : 0.51}}}}
} -returnCodes error -result {no M2 width on the 5 nm grid gives K = 0.5 within 1%: M2 = 0.395 um gives K = 0.4900, M2 = 0.40 um gives K = 0.5100}

# schematic
test sizing-netlist-1.0 {only the widths of XM1 and XM2 and the first line change} -body {
    set netlist [sizing::read_netlist [file join $cases sizing_small.spice]]
    string equal [sizing::sized_text $netlist {XM1 610 XM2 355} "tclsh study/sizing.tcl -k 0.5"] \
        [common::read_file [file join $cases sizing_small_sized.spice] expected]
} -result 1

test sizing-netlist-1.1 {widths, lengths and fingers are read in um} -body {
    set devices [dict get [sizing::read_netlist [file join $cases sizing_small.spice]] devices]
    lmap name {XM1 XM2 XM5} {dict remove [dict get $devices $name] place}
} -result {{ng 1 w 0.53 l 0.13} {ng 1 w 0.36 l 0.13} {ng 2 w 1.5 l 0.13}}

# failures before any run
test sizing-fail-1.0 {a K that is no number fails} -body {
    sizing -netlist $schematic -k half -out [file join $scratch out.spice]
} -result {1 {sizing: -k takes a number above zero, not "half"}}

test sizing-fail-1.1 {an unknown option fails} -body {
    last_line [lindex [sizing -netlist $schematic -k 0.5 -kk 1 -out [file join $scratch out.spice]] 1]
} -match glob -result {usage: sizing.tcl *}

test sizing-fail-1.2 {a missing -out fails} -body {
    lindex [sizing -netlist $schematic -k 0.5] 1
} -match glob -result {sizing: -out is needed*}

test sizing-fail-1.3 {an option without its value fails} -body {
    lindex [sizing -netlist $schematic -k] 1
} -match glob -result {sizing: usage: sizing.tcl *}

test sizing-fail-1.4 {a -jobs of zero fails} -body {
    sizing -netlist $schematic -k 0.5 -jobs 0 -out [file join $scratch out.spice]
} -result {1 {sizing: -jobs takes a whole number of at least 1, not "0"}}

test sizing-fail-1.5 {a load netlist that cannot be read fails} -body {
    sizing -netlist $schematic -k 0.5 -load [file join $cases sizing_absent.spice] -out [file join $scratch out.spice]
} -match glob -result {1 {sizing: -load names *sizing_absent.spice, which cannot be read}}

test sizing-fail-2.0 {a missing netlist fails} -body {
    sizing -netlist [file join $cases sizing_absent.spice] -k 0.5 -out [file join $scratch out.spice]
} -match glob -result {1 {sizing: no netlist: *sizing_absent.spice cannot be read}}

test sizing-fail-2.1 {a netlist without XM2 names it} -body {
    sizing -netlist [file join $cases sizing_no_keeper.spice] -k 0.5 -out [file join $scratch out.spice]
} -result {1 {sizing: sizing_no_keeper.spice has no XM2}}

test sizing-fail-2.2 {a netlist without XM1 and the path names all three} -body {
    sizing -netlist [file join $cases sizing_no_path.spice] -k 0.5 -out [file join $scratch out.spice]
} -result {1 {sizing: sizing_no_path.spice has no XM1, XSEL7, XDAT7}}

test sizing-fail-2.3 {a width that is no length fails} -body {
    sizing -netlist [file join $cases sizing_garbled.spice] -k 0.5 -out [file join $scratch out.spice]
} -result {1 {sizing: sizing_garbled.spice:9: cannot read length '0.36uu'}}

test sizing-fail-2.4 {a keeper drawn as an nMOS fails} -body {
    sizing -netlist [file join $cases sizing_keeper_nmos.spice] -k 0.5 -out [file join $scratch out.spice]
} -result {1 {sizing: sizing_keeper_nmos.spice:9: XM2 is a sg13_lv_nmos, not a sg13_lv_pmos}}

test sizing-fail-2.5 {an -out in a missing folder fails} -body {
    sizing -netlist $schematic -k 0.5 -out [file join $scratch absent out.spice]
} -match glob -result {1 {sizing: -out names a file in *absent, which is not a folder}}

# On the schematic. At K = 1.2 the keeper beats the path even at tt, and at 0.7 only at sf.
set strong_out [file join $scratch strong.spice]
lassign [sizing -netlist $schematic -k 1.2 -out $strong_out -jobs 2 -work [file join $scratch strong]] \
    strong_status strong_output
set weak_out [file join $scratch weak.spice]
lassign [sizing -netlist $schematic -k 0.7 -out $weak_out -jobs 2 -work [file join $scratch weak]] \
    weak_status weak_output

test sizing-kit-1.0 {K = 1.2 is infeasible and writes nothing} -body {
    list $strong_status [last_line $strong_output] [file exists $strong_out]
} -match glob -result {1 {sizing: K = 1.2 is infeasible: Case 1 fails at tt with M1 = * um, and M1 is off in that case; nothing written} 0}

test sizing-kit-1.1 {K = 0.7 is infeasible at sf and writes nothing} -body {
    list $weak_status [last_line $weak_output] [file exists $weak_out]
} -match glob -result {1 {sizing: K = 0.7 is infeasible: Case 1 fails at sf_* with M1 = * um, and M1 is off in that case; nothing written} 0}

# A plain run of M2 alone and the path alone, written apart from the script
proc plain_current {name devices} {
    global scratch
    set folder [file join $scratch plain $name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    common::write_file [file join $folder plain.sp] "* $name alone at tt
.lib \"$models/cornerMOSlv.lib\" mos_tt
.temp 25
vdd vdd 0 1.2
vdrain drain 0 0.6
$devices
.control
op
print i(vdrain)
.endc
.end
"
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b plain.sp 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^i\(vdrain\)\s*=\s*(\S+)\s*$} $log -> current] || ![string is double -strict $current]} {
        error "the plain run of $name printed no current: $log"
    }
    return $current
}

# w, l and ng of one device of the schematic
proc sizes {name} {
    global schematic
    set text [common::read_file $schematic schematic]
    if {![regexp -line "^$name\\s.*\\sw=(\\S+)\\s+l=(\\S+)\\s+ng=(\\d+)" $text -> w l ng]} {
        error "$name has no w, l and ng in $schematic"
    }
    return "w=$w l=$l ng=$ng"
}

test sizing-kit-2.0 {the K printed agrees with a plain run within 1%} -body {
    if {![regexp -line {^K (\S+) with M2 (\S+) um$} $strong_output -> printed keeper]} {
        error "no K line in: $strong_output"
    }
    regexp {l=\S+ ng=\d+} [sizes XM2] keeper_rest
    set keeper_current [plain_current keeper "xm2 drain 0 vdd vdd sg13_lv_pmos w=${keeper}u $keeper_rest"]
    set path_current [plain_current path [join [list \
        "xm5 drain vdd dyn2 0 sg13_lv_nmos [sizes XM5]" \
        "xsel dyn2 vdd p 0 sg13_lv_nmos [sizes XSEL7]" \
        "xdat p vdd 0 0 sg13_lv_nmos [sizes XDAT7]"] \n]]
    # The keeper's current flows into vdrain and the path's out of it.
    set hand [expr {$keeper_current / -$path_current}]
    if {abs($printed / $hand - 1) > 0.01} {
        error "printed K $printed, plain runs give $hand"
    }
    expr {abs($printed / 1.2 - 1) <= 0.01}
} -result 1

cleanupTests
