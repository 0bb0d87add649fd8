# Tests of OpenSTA's delays from our Liberty against a plain ngspice run of the extracted cell

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests sta]
file delete -force $scratch
file mkdir $scratch
source [file join $root common common.tcl]
source [file join $root char liberty.tcl]
source [file join $root char cells.tcl]
source [file join $root study kit_comparison.tcl]
set limits [file join $root signoff camux.limits.toml]

# The input edge is a table slew, so OpenSTA interpolates in load alone.
set slew 0.04
set load 0.01
set within 0.02

# Report of OpenSTA on one camux_ebufn_2 driving an output port, after the given commands
proc sta_run {lib name commands} {
    global scratch
    if {![file exists $lib]} {
        error "no Liberty file: $lib does not exist (make liberty writes it)"
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    common::write_file [file join $folder bench.v] "module sta_bench (a, te_b, z);
    input a, te_b;
    output z;
    camux_ebufn_2 driver (.A(a), .TE_B(te_b), .Z(z));
endmodule
"
    set lines [list "read_liberty {$lib}" "read_verilog {[file join $folder bench.v]}" "link_design sta_bench"]
    common::write_file [file join $folder bench.tcl] [join [concat $lines $commands] \n]\n
    set report [exec sta -no_init -no_splash -exit [file join $folder bench.tcl] 2>@1]
    foreach line [split $report \n] {
        if {[regexp {^(Error|Warning)} $line]} {
            error "OpenSTA: $line"
        }
    }
    return $report
}

# OpenSTA's report_dcalc of A to Z
proc sta_report {lib} {
    global slew load
    sta_run $lib run [list "set_input_transition $slew \[get_ports a\]" "set_load $load \[get_ports z\]" \
        "report_dcalc -from \[get_pins driver/A\] -to \[get_pins driver/Z\] -digits 6"]
}

# Rise and fall delays (ps) of a report_dcalc, the first Delay after each edge's heading
proc sta_delays {report} {
    set edge ""
    set found {}
    foreach line [split $report \n] {
        if {[regexp {^A (\^|v) -> Z (\^|v)$} $line -> from to]} {
            set edge [expr {$to eq "^" ? "rise" : "fall"}]
        } elseif {$edge ne "" && ![dict exists $found $edge] && [regexp {^Delay = (.*)$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "OpenSTA gave a garbled $edge delay from A to Z: \"$value\""
            }
            dict set found $edge [expr {$value * 1e3}]
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $found $edge]} {
            error "OpenSTA gave no $edge delay from A to Z"
        }
    }
    return [dict create rise [dict get $found rise] fall [dict get $found fall]]
}

# ngspice settings of the kit in a run folder, with one thread
proc spice_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set kit [common::read_file [file join $models .spiceinit] "ngspice settings of the kit"]
    common::write_file [file join $folder .spiceinit] "$kit\nset num_threads=1\n"
    return $folder
}

# log of a deck run in its folder
proc spice_run {folder deck} {
    common::write_file [file join $folder bench.sp] $deck
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b bench.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $log"
    }
    return $log
}

# models, temperature and supply of a corner
proc spice_corner {corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return ".lib \"$models\" mos_[dict get $corner process]\n.temp [dict get $corner temp]\nvdd vdd 0 [dict get $corner vdd]"
}

# ngspice log of camux_ebufn_2 with TE_B low, driving 10 fF from a straight ramp of A
proc spice_log {netlist corner} {
    global slew load
    if {![file exists $netlist]} {
        error "no netlist: $netlist does not exist (make extract writes it)"
    }
    set folder [spice_folder spice_[dict get $corner process]]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]

    # A rises at 100 ps and falls at 1.1 ns, 0 to 100% over the slew / 0.6, so that 20% to 80% takes the slew.
    set femtofarads [format %g [expr {$load * 1e3}]]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set edges [lmap time [list 0 100e-12 [expr {100e-12 + $ramp}] 1.1e-9 [expr {1.1e-9 + $ramp}]] {format %.6g $time}]
    spice_run $folder "* camux_ebufn_2 driving $femtofarads fF
[spice_corner $corner]
.option method=gear reltol=1e-4
.include \"$netlist\"
xdriver a te_b z vdd 0 camux_ebufn_2
vte_b te_b 0 0
va a 0 pwl([join [lmap time $edges level [list 0 0 $vdd $vdd 0] {list $time $level}]])
cz z 0 ${femtofarads}f
.tran 0.1p 2.2n 0 1p
.meas tran rise trig v(a) val=$half rise=1 targ v(z) val=$half rise=1
.meas tran fall trig v(a) val=$half fall=1 targ v(z) val=$half fall=1
.meas tran charge integ i(vdd) from=50p to=2.15n
.end
"
}

# rise and fall delays (ps) of a log
proc spice_delays {log} {
    set found {}
    foreach edge {rise fall} {
        if {![regexp -line "^$edge\\s*=\\s*(\\S+)" $log -> value]} {
            error "ngspice gave no $edge delay"
        }
        if {![string is double -strict $value]} {
            error "ngspice gave a garbled $edge delay: \"$value\""
        }
        dict set found $edge [expr {$value * 1e12}]
    }
    return $found
}

# energy (fJ) that VDD gives over the cycle of a log
proc spice_energy {log vdd} {
    if {![regexp -line {^charge\s*=\s*(\S+)} $log -> value]} {
        error "ngspice gave no supply charge"
    }
    if {![string is double -strict $value]} {
        error "ngspice gave a garbled supply charge: \"$value\""
    }
    return [expr {-$value * $vdd * 1e15}]
}

# Energy (fJ) of one cycle of A into the port as OpenSTA adds it up: Z's rise_power and fall_power
# from A at the input slew, each at the port's load plus Z's own capacitance for that edge, and half
# the C*V^2 of each of those net loads.
proc liberty_energy {lib vdd} {
    global slew load
    set library [char::liberty::library $lib]
    set pin [char::liberty::child [char::liberty::child $library cell camux_ebufn_2] pin Z]
    set total 0.0
    foreach edge {rise fall} {
        set own [lindex [char::liberty::attribute $pin ${edge}_capacitance] 0]
        if {![string is double -strict $own]} {
            error "Z has no ${edge}_capacitance"
        }
        set net [expr {$load + $own}]
        set found {}
        foreach power [char::liberty::children $pin internal_power] {
            if {[lindex [char::liberty::attribute $power related_pin] 0] eq "A"} {
                lappend found {*}[char::liberty::children $power ${edge}_power]
            }
        }
        if {[llength $found] != 1} {
            error "Z has [llength $found] ${edge}_power tables from A"
        }
        set energy [kit::at $library [lindex $found 0] $slew $net "camux_ebufn_2 pin Z, ${edge}_power of A"]
        set total [expr {$total + $energy * 1e3 + $net * 1e3 * $vdd * $vdd / 2}]
    }
    return $total
}

# The energy of the Liberty must lie within the share of the supply's. Returns the figures.
proc energy_agree {table reference share} {
    set percent [expr {100.0 * ($table - $reference) / $reference}]
    set text [format "%.2f fJ from Liberty against %.2f fJ in ngspice (%+.2f%%)" $table $reference $percent]
    if {abs($table - $reference) > $share * $reference} {
        error "energy off by more than [expr {100 * $share}]%: $text"
    }
    return $text
}

# Each edge of found must lie within the share of the reference. Returns the figures.
proc agree {found reference share} {
    set lines {}
    set off {}
    foreach edge {rise fall} {
        set value [dict get $found $edge]
        set against [dict get $reference $edge]
        set percent [expr {100.0 * ($value - $against) / $against}]
        lappend lines [format "%s %.1f ps against %.1f ps (%+.2f%%)" $edge $value $against $percent]
        if {abs($value - $against) > $share * $against} {
            lappend off $edge
        }
    }
    if {[llength $off]} {
        error "[join $off { and }] off by more than [expr {100 * $share}]%: [join $lines {, }]"
    }
    return [join $lines {, }]
}

# the comparison
test sta-agree-1.0 {delays 1.9% off either way pass} -body {
    agree {rise 101.9 fall 98.1} {rise 100 fall 100} $within
} -result {rise 101.9 ps against 100.0 ps (+1.90%), fall 98.1 ps against 100.0 ps (-1.90%)}

test sta-agree-1.1 {a rise 2.1% off fails} -body {
    agree {rise 102.1 fall 100} {rise 100 fall 100} $within
} -returnCodes error -result {rise off by more than 2.0%: rise 102.1 ps against 100.0 ps (+2.10%), fall 100.0 ps against 100.0 ps (+0.00%)}

test sta-agree-1.2 {a fall 2.1% off fails} -body {
    agree {rise 100 fall 97.9} {rise 100 fall 100} $within
} -returnCodes error -result {fall off by more than 2.0%: rise 100.0 ps against 100.0 ps (+0.00%), fall 97.9 ps against 100.0 ps (-2.10%)}

# readers
set report_case {A ^ -> Z ^
Table value = 0.096400
Delay = 0.096400

Slew = 0.048000

A v -> Z v
Table value = 0.094200
Delay = 0.094200
}

test sta-read-1.0 {delays are read from a report_dcalc, each after its own heading} -body {
    dict map {edge value} [sta_delays $report_case] {format %.1f $value}
} -result {rise 96.4 fall 94.2}

test sta-read-1.1 {a report without the fall delay fails} -body {
    sta_delays [string range $report_case 0 [string first "A v" $report_case]-1]
} -returnCodes error -result {OpenSTA gave no fall delay from A to Z}

test sta-read-1.2 {a garbled delay in the report fails} -body {
    sta_delays [string map {"Delay = 0.094200" "Delay = 0.09420O"} $report_case]
} -returnCodes error -result {OpenSTA gave a garbled fall delay from A to Z: "0.09420O"}

test sta-read-1.3 {delays are read from an ngspice log} -body {
    dict map {edge value} [spice_delays "rise                =  9.653526e-11 targ=  2.298688e-10 trig=  1.333335e-10
fall                =  9.443899e-11 targ=  1.227772e-09 trig=  1.133334e-09"] {format %.1f $value}
} -result {rise 96.5 fall 94.4}

test sta-read-1.4 {an ngspice log without the rise delay fails} -body {
    spice_delays "fall                =  9.443899e-11 targ=  1.227772e-09 trig=  1.133334e-09"
} -returnCodes error -result {ngspice gave no rise delay}

test sta-read-1.5 {a failed measurement in the ngspice log fails} -body {
    spice_delays "rise                =  9.653526e-11 targ=  2.298688e-10 trig=  1.333335e-10
fall                =  failed"
} -returnCodes error -result {ngspice gave a garbled fall delay: "failed"}

test sta-fail-1.0 {a missing Liberty file fails} -body {
    sta_report [file join $scratch no_such.lib]
} -returnCodes error -match glob -result {no Liberty file: *no_such.lib does not exist*}

test sta-fail-1.1 {a missing netlist fails} -body {
    spice_log [file join $scratch no_such.spice] [char::cells::corner $limits tt]
} -returnCodes error -match glob -result {no netlist: *no_such.spice does not exist*}

# OpenSTA adds Z's own capacitance to the 10 fF of the port, and the tables of a three-state output
# are indexed by that sum, so the lookup must give the delay of 10 fF on the extracted cell.
test sta-ebufn-1.0 {OpenSTA's A to Z delays of camux_ebufn_2 into 10 fF are within 2% of ngspice} -body {
    set corner [char::cells::corner $limits tt]
    set found [sta_delays [sta_report [file join $root build lib [char::cells::library_name $corner].lib]]]
    set reference [spice_delays [spice_log [file join $root build extracted camux_ebufn_2.spice] $corner]]
    puts "camux_ebufn_2, OpenSTA against ngspice: [agree $found $reference $within]"
} -result {}

# energies
test sta-energy-1.0 {a missing Liberty file fails the energy} -body {
    liberty_energy [file join $scratch no_such.lib] 1.2
} -returnCodes error -match glob -result {*no_such.lib*}

test sta-energy-1.3 {an ngspice log without the supply charge fails} -body {
    spice_energy "rise = 1e-10" 1.2
} -returnCodes error -result {ngspice gave no supply charge}

test sta-energy-1.4 {a garbled supply charge fails} -body {
    spice_energy "charge              =  failed" 1.2
} -returnCodes error -result {ngspice gave a garbled supply charge: "failed"}

# OpenSTA adds half the C*V^2 of each edge's net load, Z's own capacitance included, to the
# internal energy, so the sum must be what VDD gives over one cycle of A in ngspice. Counted twice,
# Z's capacitance would add about 7 fJ to some 25 fJ.
test sta-ebufn-2.0 {a cycle of camux_ebufn_2 into 10 fF draws the energy that its Liberty and OpenSTA add up, within 5%, at tt and ss} -body {
    foreach name {tt ss} {
        set corner [char::cells::corner $limits $name]
        set vdd [dict get $corner vdd]
        set lib [file join $root build lib [char::cells::library_name $corner].lib]
        set table [liberty_energy $lib $vdd]
        set reference [spice_energy [spice_log [file join $root build extracted camux_ebufn_2.spice] $corner] $vdd]
        puts "camux_ebufn_2 at $name, one cycle into 10 fF: [energy_agree $table $reference 0.05]"
    }
} -result {}

test sta-energy-1.5 {an energy 4.9% off either way passes} -body {
    list [energy_agree 104.9 100 0.05] [energy_agree 95.1 100 0.05]
} -result {{104.90 fJ from Liberty against 100.00 fJ in ngspice (+4.90%)} {95.10 fJ from Liberty against 100.00 fJ in ngspice (-4.90%)}}

test sta-energy-1.6 {an energy 5.1% off fails} -body {
    energy_agree 105.1 100 0.05
} -returnCodes error -result {energy off by more than 5.0%: 105.10 fJ from Liberty against 100.00 fJ in ngspice (+5.10%)}

# Sweep of both arcs into Z: A to Z with TE_B low, and TE_B enabling Z from the other rail. The
# points are the first, a middle and the last input slew and external load of the tables, so that
# OpenSTA looks up Z's net load exactly on an index entry. signoff's own comparison of these tables
# loads Z with the index on top of Z's own capacitance, so this sweep stands in for it.
set sweep_slews {0.0186 0.16 1.28}
set sweep_loads {0.001 0.04 0.32}
set arcs {{A rise} {A fall} {TE_B rise} {TE_B fall}}

# {delay slew} (ps) of each arc at each point of an OpenSTA run: a dict by "slew load", then arc
proc sta_sweep {lib} {
    global sweep_slews sweep_loads
    set commands {}
    foreach slew $sweep_slews {
        foreach load $sweep_loads {
            lappend commands "set_input_transition $slew \[get_ports {a te_b}\]" "set_load $load \[get_ports z\]" \
                "puts \"point $slew $load\"" \
                "report_dcalc -from \[get_pins driver/A\] -to \[get_pins driver/Z\] -digits 6" \
                "report_dcalc -from \[get_pins driver/TE_B\] -to \[get_pins driver/Z\] -digits 6"
        }
    }
    return [sta_sweep_read [sta_run $lib sweep_sta_[file rootname [file tail $lib]] $commands]]
}

proc sta_sweep_read {report} {
    global arcs
    set found {}
    set point ""
    set arc ""
    foreach line [split $report \n] {
        if {[regexp {^point (\S+) (\S+)$} $line -> slew load]} {
            set point [list $slew $load]
            set arc ""
        } elseif {[regexp {^(A|TE_B) (\^|v) -> Z (\S+)$} $line -> pin edge to]} {
            # the disable arcs (0Z and 1Z) are not compared
            set names {{A ^ ^} {A rise} {A v v} {A fall} {TE_B v Z1} {TE_B rise} {TE_B v Z0} {TE_B fall}}
            set key [list $pin $edge $to]
            set arc [expr {[dict exists $names $key] ? [dict get $names $key] : ""}]
        } elseif {[regexp {^(Delay|Slew) = (.*)$} $line -> kind value] && $arc ne ""} {
            if {$point eq ""} {
                error "OpenSTA gave a $kind before any point"
            }
            if {![string is double -strict $value]} {
                error "OpenSTA gave a garbled $kind at $point for $arc: \"$value\""
            }
            set key [expr {$kind eq "Delay" ? 0 : 1}]
            if {![dict exists $found $point $arc]} {
                dict set found $point $arc {{} {}}
            }
            set pair [dict get $found $point $arc]
            if {[lindex $pair $key] eq ""} {
                dict set found $point $arc [lreplace $pair $key $key [expr {$value * 1e3}]]
            }
        }
    }
    if {![dict size $found]} {
        error "OpenSTA gave no point"
    }
    dict for {point values} $found {
        foreach wanted $arcs {
            if {![dict exists $values $wanted] || "" in [dict get $values $wanted]} {
                error "OpenSTA gave no delay and slew of $wanted at $point"
            }
        }
    }
    return $found
}

# ngspice of camux_ebufn_2 at one point, in three runs: A rises and falls with TE_B low, and TE_B
# enables Z towards each rail. Each enabling run starts disabled, with A at the level that Z will
# take and Z held at the other rail through a switch that opens as TE_B starts to fall, so that the
# inner nodes of the driver start where its characterisation starts them.
proc spice_sweep_point {netlist corner slew load} {
    if {![file exists $netlist]} {
        error "no netlist: $netlist does not exist (make extract writes it)"
    }
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set step [expr {2.0 * $ramp + 4e-9 + $load * 25e-9}]
    set start 0.2e-9
    set fmt {apply {{pairs} {join [lmap {time value} $pairs {format "%.6g %g" $time $value}]}}}
    set rising [{*}$fmt [list 0 0 $start 0 [expr {$start + $ramp}] $vdd]]
    set falling [{*}$fmt [list 0 $vdd $start $vdd [expr {$start + $ramp}] 0]]
    set open [{*}$fmt [list 0 1 $start 1 [expr {$start + 1e-12}] 0]]
    set longest [format %.3g [expr {min($ramp / 10.0, 10e-12)}]]
    set femtofarads [format %g [expr {$load * 1e3}]]
    set head "[spice_corner $corner]
.option method=gear reltol=1e-4 trtol=0.005
.include \"$netlist\"
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
xdriver a te_b z vdd 0 camux_ebufn_2
cz z 0 ${femtofarads}f"
    set name [dict get $corner name]_${slew}_${load}

    set a [{*}$fmt [list 0 0 $start 0 [expr {$start + $ramp}] $vdd \
        [expr {$start + $step}] $vdd [expr {$start + $step + $ramp}] 0]]
    set log [spice_run [spice_folder sweep_${name}_a] "* camux_ebufn_2 at [dict get $corner name], A, slew $slew ns, $femtofarads fF
$head
va a 0 pwl($a)
vte_b te_b 0 0
.tran 1p [format %.6g [expr {$start + 2 * $step}]] 0 $longest
.meas tran a_rise_delay trig v(a) val=$half rise=1 targ v(z) val=$half rise=1
.meas tran a_rise_slew trig v(z) val=$low rise=1 targ v(z) val=$high rise=1
.meas tran a_fall_delay trig v(a) val=$half fall=1 targ v(z) val=$half fall=1
.meas tran a_fall_slew trig v(z) val=$high fall=1 targ v(z) val=$low fall=1
.end
"]
    foreach edge {rise fall} level [list $vdd 0] other [list 0 $vdd] from [list $low $high] to [list $high $low] {
        append log [spice_run [spice_folder sweep_${name}_te_b_$edge] "* camux_ebufn_2 at [dict get $corner name], TE_B enabling Z to $level V, slew $slew ns, $femtofarads fF
$head
va a 0 $level
vte_b te_b 0 pwl($falling)
vhold hold 0 $other
vcontrol control 0 pwl($open)
shold z hold control 0 hold_switch
.tran 1p [format %.6g [expr {$start + $step}]] 0 $longest
.meas tran te_b_${edge}_delay trig v(te_b) val=$half fall=1 targ v(z) val=$half $edge=1
.meas tran te_b_${edge}_slew trig v(z) val=$from $edge=1 targ v(z) val=$to $edge=1
.end
"]
    }
    return [spice_sweep_read $log]
}

proc spice_sweep_read {log} {
    global arcs
    set found {}
    foreach arc $arcs {
        lassign $arc pin edge
        set pair {}
        foreach kind {delay slew} {
            set name [string tolower $pin]_${edge}_$kind
            if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
                error "ngspice gave no $name"
            }
            if {![string is double -strict $value]} {
                error "ngspice gave a garbled $name: \"$value\""
            }
            lappend pair [expr {$value * 1e12}]
        }
        dict set found $arc $pair
    }
    return $found
}

# ngspice figures of a corner, simulated once and kept for every test that compares with them
proc spice_sweep {name} {
    global root limits sweep_slews sweep_loads spice_kept
    if {![info exists spice_kept($name)]} {
        set corner [char::cells::corner $limits $name]
        set netlist [file join $root build extracted camux_ebufn_2.spice]
        set found {}
        foreach slew $sweep_slews {
            foreach load $sweep_loads {
                dict set found [list $slew $load] [spice_sweep_point $netlist $corner $slew $load]
            }
        }
        set spice_kept($name) $found
    }
    return $spice_kept($name)
}

# Each delay and slew of found within 5% or 2 ps of the reference, signoff's own bar for arcs.
# Returns the worst share of its allowance as text, or fails with every figure past it.
proc sweep_agree {found reference} {
    set off {}
    set worst 0.0
    set worst_text ""
    dict for {point arcs} $reference {
        dict for {arc pair} $arcs {
            if {![dict exists $found $point $arc]} {
                error "no OpenSTA figure of $arc at $point"
            }
            foreach kind {delay slew} value [dict get $found $point $arc] against $pair {
                set allowed [expr {max(0.05 * abs($against), 2.0)}]
                set text [format "%s %s at %s: %.1f ps against %.1f ps" $arc $kind $point $value $against]
                if {abs($value - $against) > $allowed} {
                    lappend off $text
                }
                set share [expr {abs($value - $against) / $allowed}]
                if {$share >= $worst} {
                    set worst $share
                    set worst_text $text
                }
            }
        }
    }
    if {[llength $off]} {
        error "past 5% or 2 ps: [join $off {; }]"
    }
    return [format "worst %s, %.0f%% of its allowance" $worst_text [expr {100 * $worst}]]
}

# sweep_agree at its limits, with two points and one arc each
proc two_points {first second} {
    dict create {0.04 0.01} [dict create {A rise} $first] {0.16 0.04} [dict create {A rise} $second]
}

test sta-sweep-1.0 {figures 4.9% off or 1.9 ps off pass, and the worst is named in either order} -body {
    list [sweep_agree [two_points {104.9 20} {101.9 30}] [two_points {100 20} {100 30}]] \
        [sweep_agree [two_points {101.9 30} {104.9 20}] [two_points {100 30} {100 20}]]
} -result {{worst A rise delay at 0.04 0.01: 104.9 ps against 100.0 ps, 98% of its allowance} {worst A rise delay at 0.16 0.04: 104.9 ps against 100.0 ps, 98% of its allowance}}

test sta-sweep-1.1 {a delay 5.1% off fails} -body {
    sweep_agree [two_points {105.1 20} {100 30}] [two_points {100 20} {100 30}]
} -returnCodes error -result {past 5% or 2 ps: A rise delay at 0.04 0.01: 105.1 ps against 100.0 ps}

test sta-sweep-1.2 {a small slew 2.1 ps off fails} -body {
    sweep_agree [two_points {100 22.1} {100 30}] [two_points {100 20} {100 30}]
} -returnCodes error -result {past 5% or 2 ps: A rise slew at 0.04 0.01: 22.1 ps against 20.0 ps}

test sta-sweep-1.3 {a point that OpenSTA did not give fails} -body {
    sweep_agree [dict create {0.04 0.01} [dict create {A rise} {100 20}]] [two_points {100 20} {100 30}]
} -returnCodes error -result {no OpenSTA figure of A rise at 0.16 0.04}

test sta-sweep-1.4 {a report with an arc missing at a point fails} -body {
    sta_sweep_read "point 0.04 0.01\nA ^ -> Z ^\nDelay = 0.1\nSlew = 0.02\nA v -> Z v\nDelay = 0.1\nSlew = 0.02\nTE_B v -> Z Z1\nDelay = 0.1\nSlew = 0.02"
} -returnCodes error -result {OpenSTA gave no delay and slew of TE_B fall at 0.04 0.01}

test sta-sweep-1.5 {a garbled slew in the report fails} -body {
    sta_sweep_read "point 0.04 0.01\nA ^ -> Z ^\nDelay = 0.1\nSlew = 0.O2"
} -returnCodes error -result {OpenSTA gave a garbled Slew at 0.04 0.01 for A rise: "0.O2"}

test sta-sweep-1.6 {an ngspice log without one measure fails} -body {
    spice_sweep_read "a_rise_delay = 1e-10\na_rise_slew = 2e-11\na_fall_delay = 1e-10"
} -returnCodes error -result {ngspice gave no a_fall_slew}

test sta-sweep-1.7 {a failed measure in the ngspice log fails} -body {
    spice_sweep_read "a_rise_delay = failed"
} -returnCodes error -result {ngspice gave a garbled a_rise_delay: "failed"}

test sta-sweep-2.0 {OpenSTA's A and enable arcs of camux_ebufn_2 agree with ngspice at tt, from the first to the last table entry} -body {
    set corner [char::cells::corner $limits tt]
    set lib [file join $root build lib [char::cells::library_name $corner].lib]
    puts "camux_ebufn_2 at tt: [sweep_agree [sta_sweep $lib] [spice_sweep tt]]"
} -result {}

test sta-sweep-2.1 {the same at ss} -body {
    set corner [char::cells::corner $limits ss]
    set lib [file join $root build lib [char::cells::library_name $corner].lib]
    puts "camux_ebufn_2 at ss: [sweep_agree [sta_sweep $lib] [spice_sweep ss]]"
} -result {}

# A copy of the tt Liberty with the enable arc's cell_rise 30% slow must fail the sweep.
test sta-sweep-2.2 {an enable delay table 30% slow fails the sweep} -body {
    set corner [char::cells::corner $limits tt]
    set lib [file join $root build lib [char::cells::library_name $corner].lib]
    set text [common::read_file $lib Liberty]
    set cell [string first "cell (camux_ebufn_2)" $text]
    set enable [string first "timing_type : three_state_enable;" $text $cell]
    set table [string first "cell_rise (" $text $enable]
    set open [string first "values (" $text $table]
    set close [string first ");" $text $open]
    set values [string range $text $open+8 $close-1]
    set scaled [regsub -all {[0-9.]+(e-?[0-9]+)?} $values {[expr {\0 * 1.3}]}]
    set text [string replace $text $open+8 $close-1 [subst $scaled]]
    set copy [file join $scratch slow_enable camux_tt_1p20V_25C.lib]
    file mkdir [file dirname $copy]
    common::write_file $copy $text
    sweep_agree [sta_sweep $copy] [spice_sweep tt]
} -returnCodes error -match glob -result {past 5% or 2 ps: TE_B rise delay at *}

cleanupTests
