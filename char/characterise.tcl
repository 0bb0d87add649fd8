#!/usr/bin/env tclsh
# Characterises camux cells with ngspice and writes one Liberty library per corner.

set char_folder [file dirname [file normalize [info script]]]
foreach part {logic cells decks run liberty} {
    source [file join $char_folder $part.tcl]
}

namespace eval char {
    # index_1 in ns; index_2 in pF for a drive of 1, and scaled by the drive past its first entry
    variable slews {0.0186 0.04 0.08 0.16 0.32 0.64 1.28}
    variable loads {0.001 0.004 0.01 0.02 0.04 0.08 0.16}
    # Pin capacitance is taken where signoff measures it: a 50 ps edge into the lightest load.
    variable capacitance_slew 0.05
    # The first wait after an edge is 200 ps, two ramps and this resistance times the load,
    # over the drive. It only has to be long enough most of the time, since a short wait is doubled.
    variable wait_ohms 40e3
    # Side states per pin and leakage states per cell are capped, and spread evenly over all states.
    variable most_side_states 8
    variable most_leakage_states 64
}

proc char::usage {} {
    return "usage: characterise.tcl -corner tt|ss -cells \"CELL ...\" -out FILE.lib
       \[-netlists DIR\] \[-lefs DIR\] \[-library FILE\] \[-limits FILE\] \[-work DIR\] \[-jobs N\]
       \[-slews \"NS ...\"\] \[-loads \"PF ...\"\]"
}

proc char::options {arguments} {
    variable slews
    variable loads
    set options [dict create -netlists build/extracted -lefs build/lef -library cells/library.tcl \
        -limits signoff/camux.limits.toml -work build/char -jobs [char::run::workers] \
        -slews $slews -loads $loads]
    if {[llength $arguments] % 2} {
        error [usage]
    }
    foreach {key value} $arguments {
        if {$key ni {-corner -cells -out -netlists -lefs -library -limits -work -jobs -slews -loads}} {
            error "unknown option $key\n[usage]"
        }
        dict set options $key $value
    }
    foreach key {-corner -cells -out} {
        if {![dict exists $options $key]} {
            error "$key is needed\n[usage]"
        }
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs takes a whole number of workers"
    }
    foreach key {-slews -loads} {
        set values [dict get $options $key]
        if {[llength $values] < 1} {
            error "$key is empty"
        }
        set last 0
        foreach value $values {
            if {![string is double -strict $value] || $value <= $last} {
                error "$key must rise from above zero: $values"
            }
            set last $value
        }
    }
    return $options
}

proc char::spread {items most} {
    set count [llength $items]
    if {$count <= $most} {
        return $items
    }
    set picked {}
    for {set at 0} {$at < $most} {incr at} {
        lappend picked [lindex $items [expr {$at * $count / $most}]]
    }
    return $picked
}

proc char::nearest {values wanted} {
    set best 0
    set at 0
    foreach value $values {
        if {abs($value - $wanted) < abs([lindex $values $best] - $wanted)} {
            set best $at
        }
        incr at
    }
    return $best
}

# The runs that one logic cell needs: a table for each input in each side state that
# lets it switch an output, and one leakage run.
proc char::plan {cell entry options corner command} {
    variable wait_ohms
    variable most_side_states
    variable most_leakage_states
    set netlist [file normalize [file join [dict get $options -netlists] $cell.spice]]
    if {![file exists $netlist]} {
        error "no netlist for $cell: $netlist does not exist\
            (signoff extract signoff/camux.toml $cell writes it; -netlists cells takes the schematics)"
    }
    set ports [char::cells::ports $netlist $cell]
    set inputs [dict get $entry inputs]
    set outputs [dict get $entry outputs]
    foreach port $ports {
        if {$port ni $inputs && $port ni $outputs && [char::cells::supply $port] eq ""} {
            error "$cell: the netlist port $port is no pin in the cell list and no supply"
        }
    }
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "$cell: the pin $pin is not a port of $netlist"
        }
    }
    set functions {}
    foreach output $outputs {
        set tree [char::logic::parse [dict get $entry function $output]]
        foreach name [char::logic::names $tree] {
            if {$name ni $inputs} {
                error "$cell: the function of $output reads $name, which is no input"
            }
        }
        dict set functions $output $tree
    }

    set drive [char::cells::drive $cell]
    set slews [dict get $options -slews]
    set first [lindex [dict get $options -loads] 0]
    set loads [lmap load [dict get $options -loads] {
        expr {$load == $first ? $load : $load * $drive}
    }]
    set work [file join [dict get $options -work] [dict get $corner name] $cell]
    set tables {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set found {}
        foreach side [char::logic::states $others] {
            set switched {}
            foreach output $outputs {
                set high [char::logic::value [dict get $functions $output] [dict merge $side [list $pin 1]]]
                set low [char::logic::value [dict get $functions $output] [dict merge $side [list $pin 0]]]
                if {$high != $low} {
                    dict set switched $output [list $high $low]
                }
            }
            if {[dict size $switched]} {
                lappend found [list $side $switched]
            }
        }
        foreach item [spread $found $most_side_states] {
            lassign $item side switched
            set name "${pin}_[join [lmap {other level} $side {string cat $other $level}] _]"
            set name [string trimright $name _]
            set table [dict create cell $cell ports $ports netlist $netlist pin $pin side $side \
                outputs $switched slews $slews loads $loads \
                resistance [format %g [expr {$wait_ohms / $drive}]]]
            lappend tables [dict create name $name folder [file join $work $name] \
                table $table deck [char::decks::table $table $corner [Models] $command]]
        }
    }
    set states [spread [char::logic::states $inputs] $most_leakage_states]
    set leakage [dict create cell $cell ports $ports netlist $netlist inputs $inputs outputs $outputs states $states]
    set leak [dict create name leakage folder [file join $work leakage] leakage $leakage \
        deck [char::decks::leakage $leakage $corner [Models] $command]]
    return [dict create netlist [file join [dict get $options -netlists] $cell.spice] ports $ports \
        functions $functions slews $slews loads $loads tables $tables leakage $leak]
}

proc char::Models {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# Turns the points of one cell's table runs into its Liberty data.
proc char::collect {cell entry plan corner area} {
    variable capacitance_slew
    set vdd [dict get $corner vdd]
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    set rows [llength $slews]
    set columns [llength $loads]
    set inputs {}
    set arcs {}
    foreach job [dict get $plan tables] {
        set table [dict get $job table]
        set pin [dict get $table pin]
        set switched [dict get $table outputs]
        set results [file join [dict get $job folder] results.txt]
        set points [char::run::read_points $results $rows $columns [char::decks::columns [dict keys $switched]]]
        dict for {at values} $points {
            if {![dict get $values settled]} {
                lassign $at row column
                error "$cell: an output had not settled after [dict get $values tries] tries at slew\
                    [lindex $slews $row] ns, load [lindex $loads $column] pF; see [dict get $job folder]"
            }
        }

        # pin capacitance, charge over swing
        set at "[nearest $slews $capacitance_slew] 0"
        dict lappend inputs $pin [list \
            [expr {[dict get $points $at charge_rise_in] / $vdd * 1e12}] \
            [expr {[dict get $points $at charge_fall_in] / $vdd * 1e12}]]

        # Each output's edges. The supply alone puts the load's whole CV2 in the rise and leaves the
        # fall negative, so internal energy is taken as the mean of what the supply gives and what
        # ground takes, less half the load's CV2. The sum of rise and fall is the same either way.
        # Where several outputs switch, they share it evenly.
        set count [dict size $switched]
        dict for {output levels} $switched {
            lassign $levels after_rise after_fall
            set state [dict create sense [expr {$after_rise ? "positive" : "negative"}]]
            foreach edge {rise fall} {
                set from [expr {($after_rise == ($edge eq "rise")) ? "rise_in" : "fall_in"}]
                set delays {}
                set transitions {}
                set energies {}
                for {set row 0} {$row < $rows} {incr row} {
                    set delay_row {}
                    set transition_row {}
                    set energy_row {}
                    for {set column 0} {$column < $columns} {incr column} {
                        set values [dict get $points "$row $column"]
                        lappend delay_row [expr {[dict get $values delay_${from}($output)] * 1e9}]
                        lappend transition_row [expr {[dict get $values slew_${from}($output)] * 1e9}]
                        set load [expr {[lindex $loads $column] * 1e-12}]
                        set energy [expr {([dict get $values energy_$from] + [dict get $values ground_$from]) / 2.0}]
                        set energy [expr {$energy - $count * $load * $vdd * $vdd / 2.0}]
                        lappend energy_row [expr {$energy / $count * 1e12}]
                    }
                    lappend delays $delay_row
                    lappend transitions $transition_row
                    lappend energies $energy_row
                }
                dict set state cell_$edge $delays
                dict set state ${edge}_transition $transitions
                dict set state ${edge}_power $energies
            }
            dict lappend arcs "$output $pin" $state
        }
    }

    # per arc: the slowest side state for delay and slew, the mean for energy
    set outputs {}
    foreach output [dict get $entry outputs] {
        set found {}
        foreach pin [dict get $entry inputs] {
            if {![dict exists $arcs "$output $pin"]} continue
            set states [dict get $arcs "$output $pin"]
            set senses [lsort -unique [lmap state $states {dict get $state sense}]]
            set arc [dict create related $pin sense [expr {[llength $senses] > 1 ? "non_unate" : "[lindex $senses 0]_unate"}]]
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                dict set arc $kind [Combine $states $kind max]
            }
            foreach kind {rise_power fall_power} {
                dict set arc $kind [Combine $states $kind mean]
            }
            lappend found $arc
        }
        dict set outputs $output [dict create function [dict get $entry function $output] loads $loads arcs $found]
    }
    set capacitances {}
    foreach pin [dict get $entry inputs] {
        if {![dict exists $inputs $pin]} {
            error "$cell: the input $pin switches no output, so its capacitance is not measured"
        }
        set pairs [dict get $inputs $pin]
        set count [llength $pairs]
        set rise [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / $count}]
        set fall [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / $count}]
        dict set capacitances $pin [list $rise $fall]
    }

    # leakage by input state, with the outputs checked against the function
    set job [dict get $plan leakage]
    set leakage [dict get $job leakage]
    set states [dict get $leakage states]
    set found [char::run::read_states [file join [dict get $job folder] results.txt] [llength $states] \
        [dict get $leakage outputs]]
    set listed {}
    set total 0.0
    for {set at 0} {$at < [llength $states]} {incr at} {
        set state [lindex $states $at]
        set result [dict get $found $at]
        dict for {output volts} [dict get $result levels] {
            set wanted [expr {[char::logic::value [dict get $plan functions $output] $state] * $vdd}]
            if {abs($volts - $wanted) > 0.1 * $vdd} {
                error "$cell: in state [char::logic::when $state] the operating point has $output at\
                    [format %.3g $volts] V; see [dict get $job folder]"
            }
        }
        set watts [expr {[dict get $result power] * 1e12}]
        lappend listed [char::logic::when $state] $watts
        set total [expr {$total + $watts}]
    }
    set supplies {}
    foreach port [dict get $plan ports] {
        set type [char::cells::supply $port]
        if {$type ne ""} {
            dict set supplies $port $type
        }
    }
    return [dict create kind logic area $area netlist [dict get $plan netlist] supplies $supplies \
        inputs $capacitances outputs $outputs leakage $listed \
        leakage_mean [expr {$total / [llength $states]}]]
}

proc char::Combine {states kind how} {
    set combined {}
    foreach state $states {
        set table [dict get $state $kind]
        if {$combined eq ""} {
            set combined $table
            continue
        }
        set combined [lmap old_row $combined new_row $table {
            lmap old $old_row new $new_row {
                expr {$how eq "max" ? max($old, $new) : $old + $new}
            }
        }]
    }
    if {$how eq "mean"} {
        set count [llength $states]
        set combined [lmap row $combined {lmap value $row {expr {$value / $count}}}]
    }
    return $combined
}

proc char::main {arguments} {
    set started [clock milliseconds]
    set options [options $arguments]
    set command "tclsh char/characterise.tcl [join [lmap word $arguments {
        expr {[regexp {^[\w./-]+$} $word] ? $word : "\"$word\""}
    }]]"
    set corner [char::cells::corner [dict get $options -limits] [dict get $options -corner]]
    set name [char::cells::library_name $corner]
    if {[file rootname [file tail [dict get $options -out]]] ne $name} {
        error "the library at corner [dict get $corner name] is $name, so -out must be $name.lib"
    }
    set library [char::cells::library [dict get $options -library]]
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        error "-cells names no cell"
    }

    # every cell's facts first, so that a missing file fails before any simulation
    set plans {}
    set areas {}
    foreach cell $cells {
        set entry [char::cells::entry $library $cell]
        dict set areas $cell [char::cells::area [file join [dict get $options -lefs] $cell.lef] $cell]
        if {[dict get $entry kind] eq "logic"} {
            dict set plans $cell [plan $cell $entry $options $corner $command]
        } elseif {[dict get $entry kind] ni {tap fill}} {
            error "$cell is of kind [dict get $entry kind], which is not characterised yet"
        }
    }

    set jobs {}
    dict for {cell plan} $plans {
        lappend jobs {*}[dict get $plan tables] [dict get $plan leakage]
    }
    set statuses [char::run::pool $jobs [dict get $options -jobs]]

    # The log says more than the exit status, so it is read first.
    foreach job $jobs {
        if {![dict exists $statuses [dict get $job folder]]} continue
        set log [file join [dict get $job folder] ngspice.log]
        set faults [char::run::log_faults $log]
        if {[llength $faults]} {
            error [lindex $faults 1]
        }
        if {[dict get $statuses [dict get $job folder]] ne "ok"} {
            error "[dict get $statuses [dict get $job folder]]; see $log"
        }
    }
    if {[dict size $statuses] != [llength $jobs]} {
        error "only [dict size $statuses] of [llength $jobs] ngspice runs finished"
    }

    set data {}
    foreach cell $cells {
        set entry [char::cells::entry $library $cell]
        if {[dict exists $plans $cell]} {
            dict set data $cell [collect $cell $entry [dict get $plans $cell] $corner [dict get $areas $cell]]
        } else {
            dict set data $cell [dict create kind [dict get $entry kind] area [dict get $areas $cell]]
        }
    }
    set slews [dict get $options -slews]
    set loads [dict get $options -loads]
    set out [dict get $options -out]
    char::liberty::write $out [dict create name $name command $command \
        corner $corner slews $slews loads $loads cells $data]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "wrote $out: [llength $cells] cells, [llength $jobs] ngspice runs on [dict get $options -jobs] workers, [format %.1f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
