#!/usr/bin/env tclsh
# Keeper and pull-up widths of the SSPD multiplexer, from a target K and the delay balance

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable grid 5
    # K within 1% of the target, rise and fall within 2% of their mean
    variable k_tolerance 0.01
    variable balance_limit 2.0
    # Most bisection steps of either search. A grid of 65536 widths needs 16.
    variable step_limit 16
    variable corner tt
    variable checks {sf_hot sf_cold}
    variable devices {XM1 p XM2 p XM5 n XSEL7 n XDAT7 n}
    variable models {n sg13_lv_nmos p sg13_lv_pmos}

    # What each cycle of benches/mux.sp exercises, and which way M1 must move when a cycle fails
    # first. M1 is off in the other cycles, so a first failure there at any corner ends the search.
    variable cases {
        1 {the start cycle} 2 {Case 1} 3 {Case 2} 4 {Case 3} 5 {Case 4}
        6 {S1 from Z = 0} 7 {Case 1 on path 0} 8 {S1 from Z = 1} 9 {Case 4 after S1}
    }
    variable leans {3 down 4 up 8 up}
}

source [file join $sizing::root study bench.tcl]
source [file join $sizing::root benches mux.tcl]
source [file join $sizing::root gen netlist.tcl]
source [file join $sizing::root tech rules.tcl]

proc sizing::usage {} {
    return "usage: sizing.tcl -netlist SPICE -k K -out SPICE \[-load SPICE\] \[-work DIR\] \[-jobs N\]"
}

proc sizing::options {arguments} {
    set defaults [dict create -work build/sizing -jobs [char::run::workers] \
        -load [file join $sizing::root cells camux_inv_1.spice]]
    set options [common::options $arguments $defaults {-netlist -k -out} [usage]]
    set k [dict get $options -k]
    if {![string is double -strict $k] || $k <= 0} {
        error "-k takes a number above zero, not \"$k\""
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs takes a whole number of at least 1, not \"$jobs\""
    }
    if {![file readable [dict get $options -load]]} {
        error "-load names [dict get $options -load], which cannot be read"
    }
    set folder [file dirname [dict get $options -out]]
    if {![file isdirectory $folder]} {
        error "-out names a file in $folder, which is not a folder"
    }
    return $options
}

# Netlist

# The devices that the sizing reads, each with its w, l and ng in um and where its w is written
proc sizing::read_netlist {path} {
    variable devices
    variable models
    set lines [split [common::read_file $path netlist] \n]
    set found {}
    set cell ""
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set first $index
        lassign [Words $lines $index] words places
        while {$index + 1 < $count && [string index [string trimleft [lindex $lines [expr {$index + 1}]]] 0] eq "+"} {
            incr index
            lassign [Words $lines $index] more spans
            lappend words {*}$more
            lappend places {*}$spans
        }
        set where "[file tail $path]:[expr {$first + 1}]"
        set name [string toupper [lindex $words 0]]
        if {$name eq ".SUBCKT" && $cell eq ""} {
            set cell [lindex $words 1]
        }
        if {![dict exists $devices $name]} continue
        if {[dict exists $found $name]} {
            error "$where: $name is named twice"
        }
        if {[llength $words] < 6} {
            error "$where: $name needs drain, gate, source, bulk and a model"
        }
        set model [lindex $words 5]
        set wanted [dict get $models [dict get $devices $name]]
        if {$model ne $wanted} {
            error "$where: $name is a $model, not a $wanted"
        }
        set device [dict create ng 1]
        foreach word [lrange $words 6 end] place [lrange $places 6 end] {
            if {![regexp {^([a-zA-Z]+)=(\S+)$} $word -> key value]} {
                error "$where: cannot read parameter '$word' of $name"
            }
            switch -- [string tolower $key] {
                w {
                    dict set device w [netlist::length $value $where]
                    dict set device place $place
                }
                l { dict set device l [netlist::length $value $where] }
                ng {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "$where: ng of $name must be a whole number, not '$value'"
                    }
                    dict set device ng $value
                }
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "$where: $name has no $key"
            }
        }
        dict set found $name $device
    }
    set missing [lmap name [dict keys $devices] {
        if {[dict exists $found $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "[file tail $path] has no [join $missing {, }]"
    }
    if {$cell eq ""} {
        error "[file tail $path] has no .subckt"
    }
    return [dict create path $path cell $cell lines $lines devices $found]
}

# Words of one line and where each lies, as {line start end}. A continuation's plus is no word.
proc sizing::Words {lines index} {
    set line [regsub {^(\s*)\+} [lindex $lines $index] {\1 }]
    set words {}
    set places {}
    foreach span [regexp -all -indices -inline {\S+} $line] {
        lappend words [string range $line {*}$span]
        lappend places [list $index {*}$span]
    }
    return [list $words $places]
}

# um with at least two decimals, as the schematics write them
proc sizing::um {width} {
    return [regsub {(\.\d\d)0$} [format %.3f [expr {$width / 1000.0}]] {\1}]
}

# The input with the new widths (nm) of XM1 and XM2 and a first line that names the command
proc sizing::sized_text {netlist widths command} {
    set lines [dict get $netlist lines]
    dict for {name width} $widths {
        lassign [dict get $netlist devices $name place] index start end
        set line [lindex $lines $index]
        regexp {^[a-zA-Z]+=} [string range $line $start $end] key
        lset lines $index [string replace $line $start $end "$key[um $width]u"]
    }
    set title "* [dict get $netlist cell], sized by: $command"
    if {[regexp "^\\*\\s*[dict get $netlist cell](\\s|,|$)" [lindex $lines 0]]} {
        lset lines 0 $title
    } else {
        set lines [linsert $lines 0 $title]
    }
    return [join $lines \n]
}

# Widths (nm) on the grid within the kit's range for a device of ng fingers
proc sizing::widths {type ng} {
    variable grid
    set limits [dict get [rules::device_range] $type]
    set low [expr {int(ceil([dict get $limits wmin] * $ng * 1000 / $grid - 1e-6))}]
    set high [expr {int(floor([dict get $limits wmax] * $ng * 1000 / $grid + 1e-6))}]
    set widths {}
    for {set step $low} {$step <= $high} {incr step} {
        lappend widths [expr {$step * $grid}]
    }
    return $widths
}

# Runs

# Measures of finished jobs. A log with an ngspice error fails; a failed measure is left out
# and the caller decides.
proc sizing::run {jobs workers} {
    set results [bench::run $jobs $workers]
    foreach job $jobs {
        set log [file join [dict get $job folder] ngspice.log]
        lassign [char::run::log_faults $log] kind message
        if {$kind eq "error"} {
            error $message
        }
    }
    return $results
}

proc sizing::device_line {name netlist drain gate source bulk {width ""}} {
    variable models
    variable devices
    set device [dict get $netlist devices $name]
    if {$width eq ""} {
        set width [expr {[dict get $device w] * 1000}]
    }
    set model [dict get $models [dict get $devices $name]]
    return "x[string tolower $name] $drain $gate $source $bulk $model w=[expr {$width / 1000.0}]u\
        l=[dict get $device l]u ng=[dict get $device ng]"
}

# The two operating points of K: the keeper alone, gate low, and the path alone, gates high.
# Both drains sit at VDD/2.
proc sizing::current_deck {what netlist corner {width ""}} {
    set vdd [dict get $corner vdd]
    set lines [list "* [dict get $netlist cell] $what current for K" \
        ".lib \"[bench::models]/cornerMOSlv.lib\" mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vdd vdd 0 $vdd" \
        "vdrain drain 0 [expr {$vdd / 2.0}]"]
    if {$what eq "keeper"} {
        lappend lines [device_line XM2 $netlist drain 0 vdd vdd $width]
        set sign ""
    } else {
        lappend lines [device_line XM5 $netlist drain vdd dyn2 0] \
            [device_line XSEL7 $netlist dyn2 vdd path 0] \
            [device_line XDAT7 $netlist path vdd 0 0]
        set sign -
    }
    lappend lines .control op "let ${what}_current = ${sign}i(vdrain)" "print ${what}_current" .endc .end
    return [join $lines \n]\n
}

proc sizing::current {what netlist corner work workers {width ""}} {
    set name [expr {$width eq "" ? $what : "${what}_$width"}]
    set job [dict create name $name folder [file join $work $name] deck [current_deck $what $netlist $corner $width]]
    set values [dict get [run [list $job] $workers] $name]
    if {![dict exists $values ${what}_current]} {
        error "no ${what} current in [file join $work $name ngspice.log]"
    }
    set current [dict get $values ${what}_current]
    if {$current <= 0} {
        error "the $what current is $current A, so a device is wired the wrong way round"
    }
    return $current
}

# Bisections

proc sizing::Say {text} {
    puts $text
    flush stdout
}

# The M2 width (nm) whose K is within tolerance of the target. measure gives K for a width.
proc sizing::bisect_k {widths target measure} {
    variable k_tolerance
    variable step_limit
    set low 0
    set high [expr {[llength $widths] - 1}]
    set seen {}
    Say [format "%9s %9s" "M2 um" K]
    for {set step 1} {$step <= $step_limit && $low <= $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set width [lindex $widths $middle]
        set k [{*}$measure $width]
        dict set seen $middle $k
        Say [format "%9s %9.4f" [um $width] $k]
        if {abs($k / $target - 1) <= $k_tolerance} {
            return [list $width $k]
        }
        if {$k < $target} {
            set low [expr {$middle + 1}]
        } else {
            set high [expr {$middle - 1}]
        }
    }
    if {$low <= $high} {
        error "K = $target was not reached within $step_limit steps"
    }
    set near {}
    foreach index [list $high $low] {
        if {[dict exists $seen $index]} {
            lappend near "M2 = [um [lindex $widths $index]] um gives K = [format %.4f [dict get $seen $index]]"
        }
    }
    error "no M2 width on the $sizing::grid nm grid gives K = $target within [format %g [expr {100 * $k_tolerance}]]%: [join $near {, }]"
}

proc sizing::balance {rise fall} {
    return [expr {100.0 * abs($rise - $fall) / (($rise + $fall) / 2.0)}]
}

proc sizing::case_name {cycle} {
    variable cases
    return [dict get $cases $cycle]
}

# One corner's run: whether every case passed, the least margin, the first cycle that failed,
# both delays (ps, empty where not measured) and the Case 2 energy (fJ)
proc sizing::corner_result {values} {
    set margins [mux::margins $values]
    set first ""
    for {set cycle 1} {$cycle <= $mux::cycles} {incr cycle} {
        foreach key [dict keys $margins c$cycle/*] {
            if {[dict get $margins $key] < 0 && $first eq ""} {
                set first $cycle
            }
        }
    }
    set delays {}
    foreach name {rise fall} {
        if {[dict exists $values clk_z_$name]} {
            lappend delays [expr {1e12 * [dict get $values clk_z_$name]}]
        } else {
            lappend delays ""
        }
    }
    lassign $delays rise fall
    if {$first eq "" && ($rise eq "" || $fall eq "")} {
        error "every case passed, but CLK to Z was not measured"
    }
    return [dict create ok [expr {$first eq ""}] least [tcl::mathfunc::min {*}[dict values $margins]] \
        first $first rise $rise fall $fall \
        energy [expr {-1e15 * [mux::value $values supply] * [mux::value $values case2_charge]}]]
}

# The worse of two {corner result} pairs by least margin; the first on a tie
proc sizing::worse {first second} {
    if {[dict get [lindex $second 1] least] < [dict get [lindex $first 1] least]} {
        return $second
    }
    return $first
}

# What the runs of one M1 width say: which way M1 must move (up, down or stop), the balance,
# whether the width is inside the window and accepted, and the worst failing check
proc sizing::verdict {results} {
    variable corner
    variable checks
    variable leans
    variable balance_limit
    set main [dict get $results $corner]

    # failing check corners, the worst of all and the worst that M1 cannot mend
    set worst {}
    set unmendable {}
    foreach check $checks {
        set result [dict get $results $check]
        if {[dict get $result ok]} continue
        set pair [list $check $result]
        set worst [expr {$worst eq "" ? $pair : [worse $worst $pair]}]
        if {![dict exists $leans [dict get $result first]]} {
            set unmendable [expr {$unmendable eq "" ? $pair : [worse $unmendable $pair]}]
        }
    }

    if {![dict get $main ok] && ![dict exists $leans [dict get $main first]]} {
        return [Refusal stop [list $corner $main]]
    }
    if {$unmendable ne ""} {
        return [Refusal stop $unmendable]
    }
    if {![dict get $main ok]} {
        return [Refusal [dict get $leans [dict get $main first]] [list $corner $main]]
    }

    set rise [dict get $main rise]
    set fall [dict get $main fall]
    set balance [balance $rise $fall]
    # A wider M1 speeds the fall and barely moves the rise, so a fall faster than the rise shrinks M1.
    set lean [expr {$rise >= $fall ? "down" : "up"}]
    set inside [expr {$balance <= $balance_limit}]
    set failure {}
    if {$worst ne ""} {
        set failure [list [lindex $worst 0] [case_name [dict get [lindex $worst 1] first]]]
    }
    return [dict create lean $lean balance $balance inside $inside accepted [expr {$inside && $worst eq ""}] \
        failure $failure]
}

proc sizing::Refusal {lean pair} {
    lassign $pair where result
    return [dict create lean $lean balance "" inside 0 accepted 0 failure [list $where [case_name [dict get $result first]]]]
}

proc sizing::Step {step width results verdict} {
    variable corner
    variable checks
    set main [dict get $results $corner]
    set columns [list $step [um $width]]
    foreach key {rise fall} {
        set value [dict get $main $key]
        if {$value eq "" || ![dict get $main ok]} {
            lappend columns -
        } else {
            lappend columns [format %.1f $value]
        }
    }
    set balance [dict get $verdict balance]
    if {$balance eq ""} {
        lappend columns -
    } else {
        lappend columns [format %.2f $balance]
    }
    lappend columns [format %.2f [dict get $main energy]]
    foreach name [concat $corner $checks] {
        set result [dict get $results $name]
        if {[dict get $result ok]} {
            lappend columns ok
        } else {
            lappend columns [case_name [dict get $result first]]
        }
    }
    Say [string trimright [format "%4s %8s %8s %8s %8s %9s  %-16s %-16s %-16s" {*}$columns]]
}

# The first accepted M1 width (nm), or why there is none. evaluate gives the results of every
# corner for a width.
proc sizing::bisect_m1 {widths evaluate} {
    variable corner
    variable checks
    variable balance_limit
    variable step_limit
    set low 0
    set high [llength $widths]
    set seen {}
    set refused {}
    Say [string trimright [format "%4s %8s %8s %8s %8s %9s  %-16s %-16s %-16s" step "M1 um" "rise ps" "fall ps" \
        "balance%" "Case2 fJ" $corner {*}$checks]]
    for {set step 1} {$step <= $step_limit && $low < $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set width [lindex $widths $middle]
        set results [{*}$evaluate $width]
        set verdict [verdict $results]
        Step $step $width $results $verdict
        dict set seen $middle $verdict
        if {[dict get $verdict accepted]} {
            return [dict create width $width results $results verdict $verdict]
        }
        if {[dict get $verdict inside]} {
            lappend refused [list [dict get $verdict balance] $width $verdict]
        }
        switch -- [dict get $verdict lean] {
            stop {
                lassign [dict get $verdict failure] where case
                return [dict create reason "$case fails at $where with M1 = [um $width] um, and M1 is off in that case"]
            }
            down { set high $middle }
            up { set low [expr {$middle + 1}] }
        }
    }
    if {$low < $high} {
        error "the M1 bisection was not done within $step_limit steps"
    }
    if {[llength $refused]} {
        lassign [lindex [lsort -real -index 0 $refused] 0] balance width verdict
        lassign [dict get $verdict failure] where case
        return [dict create reason "$case fails at $where with M1 = [um $width] um, balanced\
            to [format %.2f $balance]%, and no other width tried within [format %g $balance_limit]% passes"]
    }
    set near {}
    foreach index [list [expr {$low - 1}] $low] {
        if {![dict exists $seen $index]} continue
        set verdict [dict get $seen $index]
        if {[dict get $verdict balance] eq ""} {
            lassign [dict get $verdict failure] where case
            lappend near "M1 = [um [lindex $widths $index]] um fails $case at $where"
        } else {
            lappend near "M1 = [um [lindex $widths $index]] um is [format %.2f [dict get $verdict balance]]% off"
        }
    }
    return [dict create reason "the balance was not reached within the width range\
        [um [lindex $widths 0]] to [um [lindex $widths end]] um: [join $near {, }]"]
}

# Sizing

proc sizing::main {arguments} {
    variable corner
    variable root
    variable k_tolerance
    set options [options $arguments]
    set netlist [read_netlist [dict get $options -netlist]]
    set target [dict get $options -k]
    set work [file normalize [dict get $options -work]]
    set workers [dict get $options -jobs]
    set tt [bench::corner $corner]
    file mkdir $work

    # step one: M2 for K
    set path [current path $netlist $tt [file join $work keeper] $workers]
    Say "K = $target within [format %g [expr {100 * $k_tolerance}]]%, path [format %.2f [expr {1e6 * $path}]] uA at $corner"
    set measure [list apply {{netlist corner folder workers path width} {
        expr {[sizing::current keeper $netlist $corner $folder $workers $width] / $path}
    }} $netlist $tt [file join $work keeper] $workers $path]
    lassign [bisect_k [widths p [dict get $netlist devices XM2 ng]] $target $measure] keeper k
    Say "K [format %.4f $k] with M2 [um $keeper] um"

    # step two: M1 for the balance, refused where a check corner fails
    set inverter [file normalize [dict get $options -load]]
    set evaluate [list apply {{netlist keeper work workers inverter width} {
        set folder [file join $work m1_$width]
        file mkdir $folder
        set cell [dict get $netlist cell]
        set spice [file join $folder $cell.spice]
        common::write_file $spice [sizing::sized_text $netlist [dict create XM1 $width XM2 $keeper] "a trial of study/sizing.tcl"]
        set jobs {}
        foreach name [concat $sizing::corner $sizing::checks] {
            lappend jobs [dict create name $name folder [file join $folder $name] \
                deck [bench::deck [file join $sizing::root benches mux.sp] [bench::corner $name] [list $spice $inverter]]]
        }
        set results {}
        dict for {name values} [sizing::run $jobs $workers] {
            if {[catch {sizing::corner_result $values} result]} {
                error "$name with M1 = [sizing::um $width] um: $result"
            }
            dict set results $name $result
        }
        return $results
    }} $netlist $keeper $work $workers $inverter]
    set found [bisect_m1 [widths p [dict get $netlist devices XM1 ng]] $evaluate]
    if {[dict exists $found reason]} {
        error "K = $target is infeasible: [dict get $found reason]; nothing written"
    }

    # sized schematic
    set pullup [dict get $found width]
    set main [dict get $found results $corner]
    set command [join [list tclsh $::argv0 {*}$arguments]]
    set out [dict get $options -out]
    common::write_file $out [sized_text $netlist [dict create XM1 $pullup XM2 $keeper] $command]
    Say "K [format %.4f $k]"
    Say "M2 [um $keeper] um"
    Say "M1 [um $pullup] um"
    Say "rise [format %.1f [dict get $main rise]] ps, fall [format %.1f [dict get $main fall]] ps,\
        balance [format %.2f [dict get $found verdict balance]]%"
    Say "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
