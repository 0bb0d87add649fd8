#!/usr/bin/env tclsh
# Liberty of the camux cells at one corner, from ngspice

set char_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $char_folder] common common.tcl]
foreach part {logic cells decks run liberty} {
    source [file join $char_folder $part.tcl]
}

namespace eval char {
    # Slews are in ns and loads in pF. Every load past the first is scaled by the drive.
    variable slews {0.0186 0.04 0.08 0.16 0.32 0.64 1.28}
    variable loads {0.001 0.004 0.01 0.02 0.04 0.08 0.16}
    # Input capacitance is read from the table runs at 40 ps into the lightest load, the table slew
    # nearest signoff's 50 ps edge. The off capacitance of a three-state output takes that 50 ps edge.
    variable capacitance_slew 0.04
    variable off_capacitance_slew 0.05
    # The first wait after an edge is 200 ps, two ramps and this resistance times the load,
    # over the drive. It only has to be long enough most of the time, since a short wait is doubled.
    variable wait_ohms 40e3
    # A floating output held at a rail draws leakage only, so more than this means it is driven.
    # An enabled output must drive more than this into its hold at VDD/2 to be timed as it is disabled.
    variable most_floating_amperes 1e-6
    # most side states per pin and leakage states per cell
    variable most_side_states 8
    variable most_leakage_states 64
}

proc char::usage {} {
    return "usage: characterise.tcl -corner tt|ss -cells \"CELL ...\" -out FILE.lib
       \[-netlists DIR\] \[-lefs DIR\] \[-library FILE\] \[-limits FILE\] \[-work DIR\] \[-jobs N\]
       \[-slews \"NS ...\"\] \[-loads \"PF ...\"\]
       \[-reltol R\] \[-trtol T\] \[-ramp_steps N\] \[-longest_step S\]"
}

proc char::options {arguments} {
    variable slews
    variable loads
    set defaults [dict create -netlists build/extracted -lefs build/lef -library cells/library.tcl \
        -limits signoff/camux.limits.toml -work build/char -jobs [char::run::workers] \
        -slews $slews -loads $loads -reltol $char::decks::reltol -trtol $char::decks::trtol \
        -ramp_steps $char::decks::ramp_steps -longest_step $char::decks::longest_step]
    set options [common::options $arguments $defaults {-corner -cells -out} [usage]]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs takes a whole number of workers"
    }
    foreach key {-reltol -trtol -ramp_steps -longest_step} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$key takes a number above zero, not \"$value\""
        }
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

# level of an output, z where its three_state holds
proc char::level {functions enables output levels} {
    if {[dict exists $enables $output] && [char::logic::value [dict get $enables $output] $levels]} {
        return z
    }
    return [char::logic::value [dict get $functions $output] $levels]
}

# What the pin does in each state of the other inputs: a list of {side kind outputs enable}. Kind
# logic switches the outputs, which map to their levels {with the pin high, with it low}. Kind
# three_state drives them when the pin is at the enable level, and lets them float otherwise,
# and they map to the level that they are driven to.
proc char::side_states {cell pin inputs outputs functions enables} {
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set found {}
    foreach side [char::logic::states $others] {
        set switched {}
        set driven {}
        set enabling {}
        foreach output $outputs {
            set high [level $functions $enables $output [dict merge $side [list $pin 1]]]
            set low [level $functions $enables $output [dict merge $side [list $pin 0]]]
            if {$high eq $low} continue
            if {$high ne "z" && $low ne "z"} {
                dict set switched $output [list $high $low]
            } else {
                dict set driven $output [expr {$high eq "z" ? $low : $high}]
                lappend enabling [expr {$high eq "z" ? 0 : 1}]
            }
        }
        set where "with [char::logic::when $side], $pin"
        if {[dict size $switched] && [dict size $driven]} {
            error "$cell: $where both switches and enables outputs, which is not characterised yet"
        }
        if {[llength [lsort -unique $enabling]] > 1} {
            error "$cell: $where enables some outputs as it disables others, which is not characterised yet"
        }
        if {[dict size $switched]} {
            lappend found [list $side logic $switched {}]
        } elseif {[dict size $driven]} {
            lappend found [list $side three_state $driven [lindex $enabling 0]]
        }
    }
    return $found
}

# sense of each output's arc in a side state
proc char::senses {item} {
    lassign $item side kind outputs enable
    set found {}
    dict for {output levels} $outputs {
        set high [expr {$kind eq "logic" ? [lindex $levels 0] : $enable}]
        lappend found $output [expr {$high ? "positive" : "negative"}]
    }
    return $found
}

# runs of one logic cell
proc char::plan {cell entry options corner command} {
    variable wait_ohms
    variable most_floating_amperes
    variable off_capacitance_slew
    variable most_side_states
    variable most_leakage_states
    set netlist [file normalize [file join [dict get $options -netlists] $cell.spice]]
    if {![file exists $netlist]} {
        error "no netlist for $cell: $netlist does not exist\
            (signoff extract signoff/camux.toml $cell writes it; -netlists cells takes the schematics)"
    }

    # ports against the cell list
    set ports [char::cells::ports $netlist $cell]
    set inputs [dict get $entry inputs]
    set tristate [dict get $entry tristate]
    set outputs [concat [dict get $entry outputs] $tristate]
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

    # functions and enables
    set functions {}
    set enables {}
    foreach output $outputs {
        foreach {key trees} {function functions three_state enables} {
            if {$key eq "three_state" && $output ni $tristate} continue
            set tree [char::logic::parse [dict get $entry $key $output]]
            foreach name [char::logic::names $tree] {
                if {$name ni $inputs} {
                    error "$cell: the $key of $output reads $name, which is no input"
                }
            }
            dict set $trees $output $tree
        }
    }

    # a table for each pin in each side state that switches, enables or disables an output
    set drive [char::cells::drive $cell]
    set slews [dict get $options -slews]
    set first [lindex [dict get $options -loads] 0]
    set loads [lmap load [dict get $options -loads] {
        expr {$load == $first ? $load : $load * $drive}
    }]
    set work [file join [dict get $options -work] [dict get $corner name] $cell]
    set tables {}
    set sides {}
    foreach pin $inputs {
        set groups {}
        foreach item [side_states $cell $pin $inputs $outputs $functions $enables] {
            lassign $item side kind
            foreach {output sense} [senses $item] {
                dict lappend sides [list $output $pin $kind $sense] $side
            }
            dict lappend groups [list $kind [senses $item]] $item
        }

        # The cap on side states holds for each kind and set of senses, so that every arc is simulated.
        dict for {group items} $groups {
            foreach item [spread $items $most_side_states] {
                lassign $item side kind switched enable
                set name "${pin}_[join [lmap {other level} $side {string cat $other $level}] _]"
                set name [string trimright $name _]
                set table [dict create cell $cell ports $ports netlist $netlist pin $pin side $side kind $kind \
                    outputs $switched slews $slews loads $loads \
                    resistance [format %g [expr {$wait_ohms / $drive}]]]
                if {$kind eq "logic"} {
                    set deck [char::decks::table $table $corner [Models] $command]
                } else {
                    dict set table enable $enable
                    dict set table driven $most_floating_amperes
                    set deck [char::decks::three_state $table $corner [Models] $command]
                }
                lappend tables [dict create name $name folder [file join $work $name] table $table deck $deck]
            }
        }
    }

    # leakage, a floating output held at each rail in turn
    set states [spread [char::logic::states $inputs] $most_leakage_states]
    set rows {}
    for {set at 0} {$at < [llength $states]} {incr at} {
        set state [lindex $states $at]
        set floating [lmap output $tristate {
            if {[level $functions $enables $output $state] ne "z"} continue
            set output
        }]
        if {![llength $floating]} {
            lappend rows [dict create state $at levels $state holds {}]
            continue
        }
        foreach level {0 1} {
            set holds [concat {*}[lmap output $floating {list $output $level}]]
            lappend rows [dict create state $at levels $state holds $holds]
        }
    }
    set leakage [dict create cell $cell ports $ports netlist $netlist inputs $inputs outputs $outputs \
        tristate $tristate states $states rows $rows]
    set leak [dict create name leakage folder [file join $work leakage] leakage $leakage \
        deck [char::decks::leakage $leakage $corner [Models] $command]]

    # off capacitance of each three-state output
    set capacitances {}
    foreach output $tristate {
        set floating [lmap state [char::logic::states $inputs] {
            if {[level $functions $enables $output $state] ne "z"} continue
            set state
        }]
        if {![llength $floating]} {
            error "$cell: by its three_state, $output never floats"
        }
        set capacitance [dict create cell $cell ports $ports netlist $netlist inputs $inputs outputs $outputs \
            output $output states [spread $floating $most_side_states] slew $off_capacitance_slew]
        set name capacitance_$output
        lappend capacitances [dict create name $name folder [file join $work $name] capacitance $capacitance \
            deck [char::decks::off_capacitance $capacitance $corner [Models] $command]]
    }
    return [dict create netlist [file join [dict get $options -netlists] $cell.spice] ports $ports \
        functions $functions enables $enables sides $sides slews $slews loads $loads tables $tables \
        leakage $leak capacitances $capacitances]
}

proc char::Models {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# one column of a run over the grid, from seconds to ns
proc char::Grid {points rows columns name} {
    set table {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [expr {[dict get $points "$row $column" $name] * 1e9}]
        }
        lappend table $line
    }
    return $table
}

# Internal energy (pJ) of one half of a run, shared evenly by its count outputs. It is the mean of
# what VDD gives and what VSS takes, less half the load's CV2 where the outputs move, because VDD
# alone would put the load's whole CV2 in a rise and leave some falls slightly negative.
proc char::Energy {points rows columns loads vdd half count moving} {
    set table {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            set values [dict get $points "$row $column"]
            set energy [expr {([dict get $values energy_$half] + [dict get $values ground_$half]) / 2.0}]
            if {$moving} {
                set energy [expr {$energy - $count * [lindex $loads $column] * 1e-12 * $vdd * $vdd / 2.0}]
            }
            lappend line [expr {$energy / $count * 1e12}]
        }
        lappend table $line
    }
    return $table
}

# Arcs and internal power from a pin to an output, its side states grouped by kind and sense.
# Delays and slews are the slowest of a group and energies its mean. Where a kind has both senses
# (the select of a multiplexer), each group gets a when and an sdf_cond naming its side states.
proc char::Arcs {output pin states sides} {
    set arcs {}
    set powers {}
    foreach kind {logic three_state} {
        set found [lmap state $states {
            if {[dict get $state kind] ne $kind} continue
            set state
        }]
        set senses [lsort -unique [lmap state $found {dict get $state sense}]]
        foreach sense $senses {
            set group [lmap state $found {
                if {[dict get $state sense] ne $sense} continue
                set state
            }]
            set arc [dict create related $pin]
            if {[llength $senses] > 1} {
                set all [dict get $sides [list $output $pin $kind $sense]]
                dict set arc when [char::logic::any_when $all]
            }
            set power $arc
            if {[dict exists $arc when]} {
                dict set arc sdf_cond [char::logic::sdf_cond $all]
            }
            if {$kind eq "logic"} {
                set tables {}
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    dict set tables $name [Combine $group $name max]
                }
                lappend arcs [dict merge $arc [dict create type combinational sense ${sense}_unate tables $tables]]
                dict set power tables [dict create rise_power [Combine $group rise_power mean] \
                    fall_power [Combine $group fall_power mean]]
                lappend powers $power
                continue
            }

            # Enabled towards 1 the output rises, and disabled from 0 it makes Liberty's 0Z, which is
            # a rise too. A released output makes no edge of its own, so the disable arc's slews are
            # zero. OpenSTA wants them and takes the largest slew at a pin, so zeros leave the
            # output's slew to the arcs that drive it.
            set enabled {}
            set disabled {}
            set energies {}
            foreach level {1 0} edge {rise fall} other {fall rise} {
                set driven [lmap state $group {
                    if {[dict get $state level] != $level} continue
                    set state
                }]
                if {![llength $driven]} continue
                dict set enabled cell_$edge [Combine $driven enable_delay max]
                dict set enabled ${edge}_transition [Combine $driven enable_slew max]
                set delays [Combine $driven disable_delay max]
                dict set disabled cell_$other $delays
                dict set disabled ${other}_transition [lmap row $delays {lmap value $row {expr 0}}]
                dict set energies ${edge}_power [Combine $driven energy mean]
            }
            set opposite [expr {$sense eq "positive" ? "negative" : "positive"}]
            lappend arcs [dict merge $arc [dict create type three_state_enable sense ${sense}_unate tables $enabled]]
            lappend arcs [dict merge $arc [dict create type three_state_disable sense ${opposite}_unate tables $disabled]]
            dict set power tables $energies
            lappend powers $power
        }
    }
    return [list $arcs $powers]
}

proc char::check_floating {cell state output volts amperes folder} {
    variable most_floating_amperes
    if {abs($amperes) > $most_floating_amperes} {
        error "$cell: in state [char::logic::when $state] $output should float, yet held at $volts V\
            it takes [format %.3g $amperes] A; see $folder"
    }
}

# Liberty data of one cell from its runs
proc char::collect {cell entry plan corner area} {
    set vdd [dict get $corner vdd]
    set own [off_capacitances $plan $vdd]
    lassign [table_results $cell $plan $vdd $own] charges states
    set outputs [output_arcs $entry $plan $states]
    dict for {output capacitance} $own {
        dict set outputs $output three_state [dict get $entry three_state $output]
        dict set outputs $output capacitance $capacitance
    }
    set inputs [pin_capacitances $cell $entry $charges]
    lassign [leakage_power $cell $plan $vdd] listed mean
    return [dict create kind logic area $area netlist [dict get $plan netlist] \
        supplies [supplies [dict get $plan ports]] inputs $inputs outputs $outputs \
        leakage $listed leakage_mean $mean]
}

# Input capacitances and output states of every table run. own holds the off capacitance
# {rise fall} of each three-state output.
proc char::table_results {cell plan vdd own} {
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    set charges {}
    set states {}
    foreach job [dict get $plan tables] {
        set table [dict get $job table]
        set pin [dict get $table pin]
        set points [table_points $cell $job $slews $loads]
        dict lappend charges $pin [input_capacitance $table $points $slews $vdd]
        dict for {output levels} [dict get $table outputs] {
            set capacitance [expr {[dict exists $own $output] ? [dict get $own $output] : {0 0}}]
            dict lappend states "$output $pin" \
                [output_state $table $output $levels $points $slews $loads $vdd $capacitance]
        }
    }
    return [list $charges $states]
}

# points of one table run, every one settled
proc char::table_points {cell job slews loads} {
    set table [dict get $job table]
    set outputs [dict keys [dict get $table outputs]]
    if {[dict get $table kind] eq "logic"} {
        set names [char::decks::columns $outputs]
    } else {
        set names [char::decks::three_state_columns $outputs]
    }
    set results [file join [dict get $job folder] results.txt]
    set points [char::run::read_points $results [llength $slews] [llength $loads] $names]
    dict for {at values} $points {
        if {![dict get $values settled]} {
            lassign $at row column
            error "$cell: an output had not settled after [expr {round([dict get $values tries])}] tries at slew\
                [lindex $slews $row] ns, load [lindex $loads $column] pF; see [dict get $job folder]"
        }
    }
    return $points
}

# Input capacitance {rise fall} (pF) of one table run, the input's charge over the swing
proc char::input_capacitance {table points slews vdd} {
    variable capacitance_slew
    set values [dict get $points "[nearest $slews $capacitance_slew] 0"]
    if {[dict get $table kind] eq "logic"} {
        set edges {charge_rise_in charge_fall_in}
    } elseif {[dict get $table enable]} {
        set edges {charge_enable charge_disable}
    } else {
        set edges {charge_disable charge_enable}
    }
    return [lmap edge $edges {expr {[dict get $values $edge] / $vdd * 1e12}}]
}

# Tables of one output in one table run. OpenSTA's switching power counts a three-state output's
# own capacitance {rise fall} (pF) as part of the net, so its energy is taken out of the internal
# energy along with the load's.
proc char::output_state {table output levels points slews loads vdd {own {0 0}}} {
    set rows [llength $slews]
    set columns [llength $loads]
    set count [dict size [dict get $table outputs]]
    set net {}
    foreach edge {rise fall} capacitance $own {
        dict set net $edge [lmap load $loads {expr {$load + $capacitance}}]
    }
    if {[dict get $table kind] eq "logic"} {
        lassign $levels after_rise after_fall
        set state [dict create kind logic sense [expr {$after_rise ? "positive" : "negative"}]]
        foreach edge {rise fall} {
            set from [expr {($after_rise == ($edge eq "rise")) ? "rise_in" : "fall_in"}]
            dict set state cell_$edge [Grid $points $rows $columns delay_${from}($output)]
            dict set state ${edge}_transition [Grid $points $rows $columns slew_${from}($output)]
            dict set state ${edge}_power [Energy $points $rows $columns [dict get $net $edge] $vdd $from $count 1]
        }
        return $state
    }
    set enable [dict get $table enable]
    set driven [dict get $net [expr {$levels ? "rise" : "fall"}]]
    set energy [lmap on [Energy $points $rows $columns $driven $vdd enable $count 1] \
        off [Energy $points $rows $columns $loads $vdd disable $count 0] {
        lmap first $on second $off {expr {$first + $second}}
    }]
    return [dict create kind three_state sense [expr {$enable ? "positive" : "negative"}] \
        level $levels energy $energy \
        enable_delay [Grid $points $rows $columns enable_delay($output)] \
        enable_slew [Grid $points $rows $columns enable_slew($output)] \
        disable_delay [Grid $points $rows $columns disable_delay($output)]]
}

# function, arcs and internal power of each output
proc char::output_arcs {entry plan states} {
    set outputs {}
    foreach output [concat [dict get $entry outputs] [dict get $entry tristate]] {
        set arcs {}
        set powers {}
        foreach pin [dict get $entry inputs] {
            if {![dict exists $states "$output $pin"]} continue
            lassign [Arcs $output $pin [dict get $states "$output $pin"] [dict get $plan sides]] found powered
            lappend arcs {*}$found
            lappend powers {*}$powered
        }
        dict set outputs $output [dict create function [dict get $entry function $output] \
            loads [dict get $plan loads] arcs $arcs powers $powers]
    }
    return $outputs
}

# Capacitance {rise fall} (pF) of each three-state output with its driver off, the mean over
# its floating states
proc char::off_capacitances {plan vdd} {
    set found {}
    foreach job [dict get $plan capacitances] {
        set capacitance [dict get $job capacitance]
        set count [llength [dict get $capacitance states]]
        set charges [char::run::read_states [file join [dict get $job folder] results.txt] $count {rise fall}]
        set pair {}
        foreach edge {rise fall} {
            set total [tcl::mathop::+ {*}[lmap {at values} $charges {dict get $values $edge}]]
            lappend pair [expr {$total / $count / $vdd * 1e12}]
        }
        dict set found [dict get $capacitance output] $pair
    }
    return $found
}

# input capacitance {rise fall}, the mean over the table runs of each pin
proc char::pin_capacitances {cell entry charges} {
    set capacitances {}
    foreach pin [dict get $entry inputs] {
        if {![dict exists $charges $pin]} {
            error "$cell: the input $pin switches no output, so its capacitance is not measured"
        }
        set pairs [dict get $charges $pin]
        set count [llength $pairs]
        set rise [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / $count}]
        set fall [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / $count}]
        dict set capacitances $pin [list $rise $fall]
    }
    return $capacitances
}

# Leakage (pW) as a list of when and value, and its mean over the states. Driven outputs are
# checked against the function and floating ones against their hold. A state in which outputs
# float has a row for each rail that they are held at, and leaks the mean of its rows.
proc char::leakage_power {cell plan vdd} {
    set job [dict get $plan leakage]
    set folder [dict get $job folder]
    set leakage [dict get $job leakage]
    set outputs [dict get $leakage outputs]
    set rows [dict get $leakage rows]
    set names [concat power $outputs [lmap output [dict get $leakage tristate] {string cat fed( $output )}]]
    set found [char::run::read_states [file join $folder results.txt] [llength $rows] $names]
    set watts {}
    for {set at 0} {$at < [llength $rows]} {incr at} {
        set row [lindex $rows $at]
        set state [dict get $row levels]
        set result [dict get $found $at]
        foreach output $outputs {
            if {[dict exists $row holds $output]} {
                check_floating $cell $state $output [expr {[dict get $row holds $output] * $vdd}] \
                    [dict get $result fed($output)] $folder
                continue
            }
            set volts [dict get $result $output]
            set wanted [expr {[level [dict get $plan functions] [dict get $plan enables] $output $state] * $vdd}]
            if {abs($volts - $wanted) > 0.1 * $vdd} {
                error "$cell: in state [char::logic::when $state] the operating point has $output at\
                    [format %.3g $volts] V; see $folder"
            }
        }
        dict lappend watts [dict get $row state] [expr {[dict get $result power] * 1e12}]
    }

    set listed {}
    set total 0.0
    dict for {at values} $watts {
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        lappend listed [char::logic::when [lindex [dict get $leakage states] $at]] $mean
        set total [expr {$total + $mean}]
    }
    return [list $listed [expr {$total / [dict size $watts]}]]
}

# supply ports and their types
proc char::supplies {ports} {
    set supplies {}
    foreach port $ports {
        set type [char::cells::supply $port]
        if {$type ne ""} {
            dict set supplies $port $type
        }
    }
    return $supplies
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
    foreach key {reltol trtol ramp_steps longest_step} {
        set char::decks::$key [dict get $options -$key]
    }
    set command "tclsh char/characterise.tcl [join [lmap word $arguments {
        expr {[regexp {^[\w./-]+$} $word] ? $word : "\"$word\""}
    }]]"
    set corner [char::cells::corner [dict get $options -limits] [dict get $options -corner]]
    set name [char::cells::library_name $corner]
    if {[file rootname [file tail [dict get $options -out]]] ne $name} {
        error "the library at corner [dict get $corner name] is $name, so -out must be $name.lib"
    }
    set library [common::library [dict get $options -library]]
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        error "-cells names no cell"
    }

    # Every cell is planned first, so that a missing file fails before any simulation.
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

    # simulation
    set jobs {}
    dict for {cell plan} $plans {
        lappend jobs {*}[dict get $plan tables] [dict get $plan leakage] {*}[dict get $plan capacitances]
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

    # Liberty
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
        corner $corner slews $slews loads $loads released $char::decks::released_share cells $data]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "wrote $out: [llength $cells] cells, [llength $jobs] ngspice runs on [dict get $options -jobs] workers, [format %.1f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
