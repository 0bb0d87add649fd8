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

# The input edge is a table slew, so OpenSTA interpolates in load alone.
set slew 0.04
set load 0.01
set within 0.02

# OpenSTA's report_dcalc of A to Z of camux_ebufn_2 driving an output port
proc sta_report {lib} {
    global scratch slew load
    if {![file exists $lib]} {
        error "no Liberty file: $lib does not exist (make liberty writes it)"
    }
    set folder [file join $scratch run]
    file mkdir $folder
    common::write_file [file join $folder bench.v] "module sta_bench (a, te_b, z);
    input a, te_b;
    output z;
    camux_ebufn_2 driver (.A(a), .TE_B(te_b), .Z(z));
endmodule
"
    common::write_file [file join $folder bench.tcl] "read_liberty {$lib}
read_verilog {[file join $folder bench.v]}
link_design sta_bench
set_input_transition $slew \[get_ports a\]
set_load $load \[get_ports z\]
report_dcalc -from \[get_pins driver/A\] -to \[get_pins driver/Z\] -digits 6
"
    set report [exec sta -no_init -no_splash -exit [file join $folder bench.tcl] 2>@1]
    foreach line [split $report \n] {
        if {[regexp {^(Error|Warning)} $line]} {
            error "OpenSTA: $line"
        }
    }
    return $report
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

# ngspice log of camux_ebufn_2 with TE_B low, driving 10 fF from a straight ramp of A
proc spice_log {netlist} {
    global scratch slew load
    if {![file exists $netlist]} {
        error "no netlist: $netlist does not exist (make extract writes it)"
    }
    set folder [file join $scratch spice]
    file mkdir $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set kit [common::read_file [file join $models .spiceinit] "ngspice settings of the kit"]
    common::write_file [file join $folder .spiceinit] "$kit\nset num_threads=1\n"

    # A rises at 100 ps and falls at 1.1 ns, 0 to 100% over the slew / 0.6, so that 20% to 80% takes the slew.
    set femtofarads [format %g [expr {$load * 1e3}]]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set edges [lmap time [list 0 100e-12 [expr {100e-12 + $ramp}] 1.1e-9 [expr {1.1e-9 + $ramp}]] {format %.6g $time}]
    common::write_file [file join $folder bench.sp] "* camux_ebufn_2 driving $femtofarads fF
.lib \"[file join $models models cornerMOSlv.lib]\" mos_tt
.temp 25
.option method=gear reltol=1e-4
.include \"$netlist\"
xdriver a te_b z vdd 0 camux_ebufn_2
vdd vdd 0 1.2
vte_b te_b 0 0
va a 0 pwl([join [lmap time $edges level {0 0 1.2 1.2 0} {list $time $level}]])
cz z 0 ${femtofarads}f
.tran 0.1p 2.2n 0 1p
.meas tran rise trig v(a) val=0.6 rise=1 targ v(z) val=0.6 rise=1
.meas tran fall trig v(a) val=0.6 fall=1 targ v(z) val=0.6 fall=1
.meas tran charge integ i(vdd) from=50p to=2.15n
.end
"
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b bench.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: $log"
    }
    return $log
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
proc spice_energy {log} {
    if {![regexp -line {^charge\s*=\s*(\S+)} $log -> value]} {
        error "ngspice gave no supply charge"
    }
    if {![string is double -strict $value]} {
        error "ngspice gave a garbled supply charge: \"$value\""
    }
    return [expr {-$value * 1.2 * 1e15}]
}

# Energy (fJ) of one cycle of A into the port as OpenSTA adds it up: Z's rise_power and fall_power
# from A at the input slew, each at the port's load plus Z's own capacitance for that edge, and half
# the C*V^2 of each of those net loads.
proc liberty_energy {lib} {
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
        set energy [along_load [lindex $found 0] $slew $net]
        set total [expr {$total + $energy * 1e3 + $net * 1e3 * 1.2 * 1.2 / 2}]
    }
    return $total
}

# a table's value at one of its slews, interpolated linearly in load
proc along_load {table slew net} {
    set slews [char::liberty::numbers $table index_1]
    set loads [char::liberty::numbers $table index_2]
    set values [char::liberty::numbers $table values]
    set row [lsearch -real $slews $slew]
    if {$row < 0 || [llength $values] != [llength $slews] * [llength $loads]} {
        error "the table has no row at slew $slew, or its values do not fill its index"
    }
    for {set column 0} {$column < [llength $loads] - 1} {incr column} {
        set low [lindex $loads $column]
        set high [lindex $loads $column+1]
        if {$net >= $low && $net <= $high} {
            set at [expr {$row * [llength $loads] + $column}]
            set share [expr {($net - $low) / ($high - $low)}]
            return [expr {(1 - $share) * [lindex $values $at] + $share * [lindex $values $at+1]}]
        }
    }
    error "the load $net pF lies outside the table's index"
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
    spice_log [file join $scratch no_such.spice]
} -returnCodes error -match glob -result {no netlist: *no_such.spice does not exist*}

# OpenSTA adds Z's own capacitance to the 10 fF of the port, and the tables of a three-state output
# are indexed by that sum, so the lookup must give the delay of 10 fF on the extracted cell.
test sta-ebufn-1.0 {OpenSTA's A to Z delays of camux_ebufn_2 into 10 fF are within 2% of ngspice} -body {
    set found [sta_delays [sta_report [file join $root build lib camux_tt_1p20V_25C.lib]]]
    set reference [spice_delays [spice_log [file join $root build extracted camux_ebufn_2.spice]]]
    puts "camux_ebufn_2, OpenSTA against ngspice: [agree $found $reference $within]"
} -result {}

# energies
proc table_of {slews loads values} {
    list rise_power x [list index_1 [list $slews] index_2 [list $loads] values [list $values]] {}
}

test sta-energy-1.0 {a table is read at its slew row and interpolated in load} -body {
    along_load [table_of "0.02, 0.04" "0.005, 0.015" "1, 2, 3, 5"] 0.04 0.0125
} -result 4.5

test sta-energy-1.1 {a load past the index fails} -body {
    along_load [table_of 0.04 "0.005, 0.015" "1, 2"] 0.04 0.016
} -returnCodes error -result {the load 0.016 pF lies outside the table's index}

test sta-energy-1.2 {a slew with no row fails} -body {
    along_load [table_of 0.04 "0.005, 0.015" "1, 2"] 0.05 0.01
} -returnCodes error -result {the table has no row at slew 0.05, or its values do not fill its index}

test sta-energy-1.3 {an ngspice log without the supply charge fails} -body {
    spice_energy "rise = 1e-10"
} -returnCodes error -result {ngspice gave no supply charge}

test sta-energy-1.4 {a garbled supply charge fails} -body {
    spice_energy "charge              =  failed"
} -returnCodes error -result {ngspice gave a garbled supply charge: "failed"}

# OpenSTA adds half the C*V^2 of each edge's net load, Z's own capacitance included, to the
# internal energy, so the sum must be what VDD gives over one cycle of A in ngspice. Counted twice,
# Z's capacitance would add about 7 fJ to some 25 fJ.
test sta-ebufn-2.0 {a cycle of camux_ebufn_2 into 10 fF draws the energy that its Liberty and OpenSTA add up, within 5%} -body {
    set table [liberty_energy [file join $root build lib camux_tt_1p20V_25C.lib]]
    set reference [spice_energy [spice_log [file join $root build extracted camux_ebufn_2.spice]]]
    puts "camux_ebufn_2, one cycle into 10 fF: [energy_agree $table $reference 0.05]"
} -result {}

test sta-energy-1.5 {an energy 4.9% off either way passes} -body {
    list [energy_agree 104.9 100 0.05] [energy_agree 95.1 100 0.05]
} -result {{104.90 fJ from Liberty against 100.00 fJ in ngspice (+4.90%)} {95.10 fJ from Liberty against 100.00 fJ in ngspice (-4.90%)}}

test sta-energy-1.6 {an energy 5.1% off fails} -body {
    energy_agree 105.1 100 0.05
} -returnCodes error -result {energy off by more than 5.0%: 105.10 fJ from Liberty against 100.00 fJ in ngspice (+5.10%)}

cleanupTests
