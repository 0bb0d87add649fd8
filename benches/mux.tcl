#!/usr/bin/env tclsh
# Judges one run of benches/mux.sp from the measures in its log.

namespace eval mux {
    variable cycles 9
    # share of the rail that an output may miss its rail by
    variable band 0.10
}

proc mux::measures {path} {
    if {[catch {open $path} channel]} {
        error "mux: no log: $path cannot be read"
    }
    set values {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    close $channel
    return $values
}

proc mux::value {values name} {
    if {![dict exists $values $name]} {
        error "mux: measure $name is missing from the log"
    }
    return [dict get $values $name]
}

# Margins in percent of the rail, one for each check; a negative margin fails.
proc mux::margins {values} {
    variable cycles
    variable band
    set vdd [value $values supply]
    if {$vdd <= 0} {
        error "mux: supply is $vdd V"
    }
    set margins {}
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set want [value $values want_c$cycle]
        if {$want != 0 && $want != 1} {
            error "mux: want_c$cycle is $want, not 0 or 1"
        }
        set want [expr {$want == 1}]
        set levels [list [value $values z_end_c$cycle]]
        if {$want} {
            lappend levels [value $values z_low_min_c$cycle]
        } else {
            lappend levels [value $values z_low_max_c$cycle]
        }
        if {[value $values held_c$cycle] != 0} {
            lappend levels [value $values [expr {$want ? "z_min_c$cycle" : "z_max_c$cycle"}]]
        }
        foreach level $levels {
            set share [expr {double($level) / $vdd}]
            if {$want} {
                dict set margins c$cycle/[llength [dict keys $margins c$cycle/*]] [expr {100.0 * ($share - (1 - $band))}]
            } else {
                dict set margins c$cycle/[llength [dict keys $margins c$cycle/*]] [expr {100.0 * ($band - $share)}]
            }
        }
    }
    return $margins
}

proc mux::figures {values} {
    set margins [margins $values]
    set least [tcl::mathfunc::min {*}[dict values $margins]]
    set rise [expr {1e12 * [value $values clk_z_rise]}]
    set fall [expr {1e12 * [value $values clk_z_fall]}]
    if {$rise <= 0 || $fall <= 0} {
        error "mux: CLK to Z is $rise ps rising and $fall ps falling"
    }
    set mean [expr {($rise + $fall) / 2.0}]
    set vdd [value $values supply]
    return [dict create \
        sspd_ok [expr {$least >= 0 ? 1 : 0}] \
        sspd_margin_pct [format %.2f $least] \
        sspd_rise_ps [format %.2f $rise] \
        sspd_fall_ps [format %.2f $fall] \
        sspd_delay_ps [format %.2f $mean] \
        sspd_balance_pct [format %.3f [expr {100.0 * abs($rise - $fall) / $mean}]] \
        sspd_case2_fj [format %.2f [expr {-1e15 * $vdd * [value $values case2_charge]}]] \
        sspd_case4_fj [format %.2f [expr {-1e15 * $vdd * [value $values case4_charge]}]] \
        sspd_low_phase_ua [format %.4f [expr {-1e6 * [value $values low_phase_current]}]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/mux.tcl ?LOG?"
        exit 2
    }
    if {[llength $argv]} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "mux: no log named and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {mux::figures [mux::measures $log]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
