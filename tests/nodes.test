# Tests of benches/nodes.sp: C(DYN1) against a hand sum of the device capacitances on DYN1

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests nodes]
file delete -force $scratch
file mkdir $scratch
source [file join $root study bench.tcl]
source [file join $root gen netlist.tcl]

set schematic [file join $root cells camux_sspdmux8_1.spice]
set netlists [list $schematic [file join $root cells camux_inv_1.spice]]
set corner [bench::corner tt]
set vdd [dict get $corner vdd]

# The S1 bias by the cell's logic: CLK low, Z low, no pulse, DYN2 empty.
set bias [dict create VDD $vdd VSS 0 CLK 0 CLKB $vdd Z 0 B $vdd H $vdd HB 0 FEED 0 DYN2 0]

# One deck holds each device on DYN1 alone, its DYN1 terminal stepped by its own source and its
# other terminals held at the bias, so the test can add the capacitances one device at a time.
proc device_deck {devices bias vdd} {
    set lines [list "* devices on DYN1, one at a time" ".param dv = 0.05"]
    foreach {net volts} $bias {
        lappend lines "vbias_[string tolower $net] bias_[string tolower $net] 0 $volts"
    }
    set names {}
    foreach device $devices {
        set terminals {}
        set touches 0
        if {"DYN1" ni [dict values [dict filter $device key drain gate source bulk]]} continue
        foreach key {drain gate source bulk} {
            set net [dict get $device $key]
            if {$net eq "DYN1"} {
                lappend terminals step_[dict get $device name]
                set touches 1
            } elseif {[dict exists $bias $net]} {
                lappend terminals bias_[string tolower $net]
            } else {
                error "no bias for $net of [dict get $device name]"
            }
        }
        if {!$touches} continue
        set name [dict get $device name]
        lappend names $name
        lappend lines "$name [join $terminals] [dict get $device model] w=[dict get $device w]u l=[dict get $device l]u ng=[dict get $device ng]"
        lappend lines "vstep_$name step_$name 0 pwl(0 $vdd 100p $vdd 101p {$vdd - dv})"
    }
    lappend lines ".tran 0.1p 200p"
    foreach name $names {
        set source [string tolower vstep_$name]
        lappend lines ".meas tran steady_[string tolower $name] find i($source) at=99p"
        lappend lines ".meas tran charge_[string tolower $name] integ i($source) from=100p to=102p"
    }
    lappend lines .end
    return [list [join $lines \n] $names]
}

test nodes-dyn1-hand-sum {C(DYN1) from the bench is the sum of its devices within 10%} -body {
    set devices [dict get [netlist::read $schematic] devices]
    lassign [device_deck $devices $bias $vdd] text names
    common::write_file [file join $scratch devices.sp] $text
    set devices_deck [bench::deck [file join $scratch devices.sp] $corner {}]
    set bench_deck [bench::deck [file join $root benches nodes.sp] $corner $netlists]
    set results [bench::run [list \
        [dict create name devices folder [file join $scratch devices] deck $devices_deck] \
        [dict create name bench folder [file join $scratch bench] deck $bench_deck]] 2]
    set measured [dict get $results devices]
    set sum 0.0
    foreach name $names {
        set key [string tolower $name]
        set farads [expr {([dict get $measured charge_$key] - 2e-12 * [dict get $measured steady_$key]) / 0.05}]
        puts [format "%-8s %6.3f fF" $name [expr {1e15 * $farads}]]
        set sum [expr {$sum + $farads}]
    }
    set bench [expr {1e-15 * [dict get $results bench c_dyn1_ff]}]
    puts [format "hand sum %.3f fF, bench %.3f fF" [expr {1e15 * $sum}] [expr {1e15 * $bench}]]
    list [llength $names] [expr {abs($bench - $sum) / $sum < 0.10}]
} -result {8 1}

test nodes-share {the share printed is C(DYN1) over C(DYN2) in percent} -body {
    set values [bench::measures [file join $scratch bench ngspice.log]]
    expr {abs([dict get $values sspd_dyn1_share_pct] - 100.0 * [dict get $values c_dyn1_ff] / [dict get $values c_dyn2_ff]) < 1e-3}
} -result 1

cleanupTests
