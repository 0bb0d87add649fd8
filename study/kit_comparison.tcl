#!/usr/bin/env tclsh
# Our cells beside the SG13G2 kit's, from the Liberty files of both

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {camux_inv_1 camux_mux2_1 camux_ebufn_2}
    # Slew (ns) and external load (pF) pairs, fast into light, middle and slow into heavy. The slow
    # slew and heavy load are the last entries of our drive-1 tables.
    variable points {0.0186 0.01 0.16 0.04 1.28 0.16}
    # height of the kit's CoreSite in sg13g2_stdcell.lef, in um
    variable kit_height 3.78
    variable delays {cell_rise cell_fall rise_transition fall_transition}
    variable energies {rise_power fall_power}
    variable slew_variables {input_net_transition input_transition_time}
}

source [file join $kit::root common common.tcl]
source [file join $kit::root char liberty.tcl]
source [file join $kit::root char logic.tcl]
source [file join $kit::root tech template.tcl]

proc kit::usage {} {
    return "usage: kit_comparison.tcl \[-out FILE.md\] \[-ours \"LIB ...\"\] \[-kit \"LIB ...\"\]\
        \[-cells \"CELL ...\"\] \[-points \"NS PF ...\"\]"
}

proc kit::options {arguments} {
    variable cells
    variable points
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    } else {
        set pdk /opt/pdk
    }
    set kit_lib [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set defaults [dict create -out doc/kit_comparison.md \
        -ours {lib/camux_tt_1p20V_25C.lib lib/camux_ss_1p08V_125C.lib} \
        -kit [list [file join $kit_lib sg13g2_stdcell_typ_1p20V_25C.lib] \
            [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib]] \
        -cells $cells -points $points]
    set options [common::options $arguments $defaults {} [usage]]
    set ours [dict get $options -ours]
    set theirs [dict get $options -kit]
    if {[llength $ours] == 0 || [llength $ours] != [llength $theirs]} {
        error "-ours and -kit must name the same number of files, one pair per corner"
    }
    if {[llength [dict get $options -cells]] == 0} {
        error "-cells is empty"
    }
    foreach cell [dict get $options -cells] {
        if {![string match camux_* $cell]} {
            error "$cell is not a camux cell"
        }
    }
    set pairs [dict get $options -points]
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "-points takes slew and load pairs: $pairs"
    }
    foreach value $pairs {
        if {![string is double -strict $value] || $value <= 0} {
            error "-points takes positive numbers: $pairs"
        }
    }
    return $options
}

# Reading

proc kit::Value {group key where {default ""}} {
    set value [lindex [char::liberty::attribute $group $key] 0]
    if {$value eq ""} {
        if {$default ne ""} {
            return $default
        }
        error "$where has no $key"
    }
    return $value
}

proc kit::Number {group key where} {
    set value [Value $group $key $where]
    if {![string is double -strict $value]} {
        error "garbled Liberty: $key of $where is \"$value\""
    }
    return $value
}

# units that the report assumes, which put energy in pJ
proc kit::units {library path} {
    foreach {key wanted} {time_unit 1ns voltage_unit 1V capacitive_load_unit {1 pf}} {
        set found [string tolower [join [char::liberty::attribute $library $key]]]
        if {$found ne [string tolower $wanted]} {
            error "$path has $key \"$found\", and the report needs $wanted"
        }
    }
}

# {volts degrees} of a library
proc kit::corner {library path} {
    return [list [Number $library nom_voltage $path] [Number $library nom_temperature $path]]
}

proc kit::cell {library path name} {
    foreach group [char::liberty::children $library cell] {
        if {[lindex $group 1] eq $name} {
            return $group
        }
    }
    error "$path has no cell $name"
}

# Area, inputs and outputs of one cell. Inputs hold their capacitance and input_powers their own
# internal_power groups. Each output holds its arcs as {label type group}, its internal_power groups
# as {label pin group}, its function and three_state, and a three-state output its own capacitance
# by edge.
proc kit::facts {library path name} {
    set group [cell $library $path $name]
    set where "$path: $name"
    set facts [dict create area [Number $group area $where] inputs {} input_powers {} outputs {}]
    foreach pin [char::liberty::children $group pin] {
        set pin_name [lindex $pin 1]
        set pin_where "$where pin $pin_name"
        switch -- [Value $pin direction $pin_where] {
            input {
                dict set facts inputs $pin_name [Number $pin capacitance $pin_where]
                dict set facts input_powers $pin_name [char::liberty::children $pin internal_power]
            }
            output {
                dict set facts outputs $pin_name [Output $pin $pin_where]
            }
            default {
                error "$pin_where is neither input nor output"
            }
        }
    }
    return $facts
}

proc kit::Output {pin where} {
    set arcs {}
    foreach timing [char::liberty::children $pin timing] {
        set type [Value $timing timing_type $where combinational]
        if {$type ni {combinational three_state_enable three_state_disable}} {
            error "$where has a $type arc, which is not compared"
        }
        lappend arcs [list [Label $timing $where] $type $timing]
    }
    set powers {}
    foreach power [char::liberty::children $pin internal_power] {
        lappend powers [list [Label $power $where] [Value $power related_pin $where] $power]
    }
    set output [dict create arcs $arcs powers $powers \
        function [lindex [char::liberty::attribute $pin function] 0] \
        three_state [lindex [char::liberty::attribute $pin three_state] 0]]
    if {[dict get $output three_state] ne ""} {
        foreach edge {rise fall} {
            set key ${edge}_capacitance
            if {![llength [char::liberty::attribute $pin $key]]} {
                set key capacitance
            }
            if {![llength [char::liberty::attribute $pin $key]]} {
                error "$where is a three-state output with no capacitance, and its tables are read at\
                    the external load plus that capacitance"
            }
            dict set output own $edge [Number $pin $key $where]
        }
    }
    return $output
}

# related pin and when
proc kit::Label {group where} {
    set label [Value $group related_pin "$where, a [lindex $group 0] group,"]
    set when [Value $group when $where -]
    if {$when ne "-"} {
        append label " when $when"
    }
    return $label
}

# Tables

proc kit::Template {library name where} {
    foreach kind {lu_table_template power_lut_template} {
        foreach group [char::liberty::children $library $kind] {
            if {[lindex $group 1] eq $name} {
                return $group
            }
        }
    }
    error "$where names the template $name, which the library lacks"
}

proc kit::Index {table key where} {
    set numbers [char::liberty::numbers $table $key]
    if {![llength $numbers]} {
        error "$where has no $key"
    }
    set last ""
    foreach number $numbers {
        if {![string is double -strict $number]} {
            error "garbled Liberty: $key of $where holds \"$number\""
        }
        if {$last ne "" && $number <= $last} {
            error "garbled Liberty: $key of $where does not rise"
        }
        set last $number
    }
    return $numbers
}

# {entry fraction} that places x between two entries of an index
proc kit::bracket {index x what} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$x < $first || $x > $last} {
        error "$what $x lies outside the table's range $first to $last, and is not extrapolated"
    }
    if {[llength $index] == 1} {
        return {0 0.0}
    }
    set at 0
    while {$at < [llength $index] - 2 && [lindex $index $at+1] <= $x} {
        incr at
    }
    set low [lindex $index $at]
    set high [lindex $index $at+1]
    return [list $at [expr {($x - $low) / double($high - $low)}]]
}

# values of a table, as many as count, whose shape the error names
proc kit::Values {table count shape where} {
    set values [char::liberty::numbers $table values]
    if {[llength $values] != $count} {
        error "garbled Liberty: $where has [llength $values] values for $shape"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "garbled Liberty: the values of $where hold \"$value\""
        }
    }
    return $values
}

# {variable_1 variable_2} of a table's template, "-" where it has none
proc kit::Variables {library table where} {
    set template [Template $library [lindex $table 1] $where]
    return [lmap key {variable_1 variable_2} {Value $template $key "template [lindex $table 1]" -}]
}

# table value at a slew and load, interpolated bilinearly
proc kit::at {library table slew load where} {
    variable slew_variables
    lassign [Variables $library $table $where] first second
    if {$first ni $slew_variables || $second ne "total_output_net_capacitance"} {
        error "$where is indexed by $first and $second, not by input slew and load"
    }
    set slews [Index $table index_1 $where]
    set loads [Index $table index_2 $where]
    set values [Values $table [expr {[llength $slews] * [llength $loads]}] \
        "[llength $slews] slews by [llength $loads] loads" $where]
    lassign [bracket $slews $slew "$where: the slew"] row t
    lassign [bracket $loads $load "$where: the load"] column u
    set next_row [expr {min($row + 1, [llength $slews] - 1)}]
    set next_column [expr {min($column + 1, [llength $loads] - 1)}]
    set width [llength $loads]
    set low [expr {(1 - $u) * [lindex $values [expr {$row * $width + $column}]]
        + $u * [lindex $values [expr {$row * $width + $next_column}]]}]
    set high [expr {(1 - $u) * [lindex $values [expr {$next_row * $width + $column}]]
        + $u * [lindex $values [expr {$next_row * $width + $next_column}]]}]
    return [expr {(1 - $t) * $low + $t * $high}]
}

# value of an input pin's table at a slew, interpolated linearly
proc kit::along {library table slew where} {
    variable slew_variables
    lassign [Variables $library $table $where] first second
    if {$first ni $slew_variables || $second ne "-"} {
        error "$where is indexed by $first and $second, not by input slew alone"
    }
    set slews [Index $table index_1 $where]
    set values [Values $table [llength $slews] "[llength $slews] slews" $where]
    lassign [bracket $slews $slew "$where: the slew"] row t
    set next_row [expr {min($row + 1, [llength $slews] - 1)}]
    return [expr {(1 - $t) * [lindex $values $row] + $t * [lindex $values $next_row]}]
}

# Loads

proc kit::edge {kind} {
    expr {[string match *rise* $kind] ? "rise" : "fall"}
}

# The load at which a table of an output is read. A three-state output's tables are indexed by
# the external load plus the pin's own capacitance for the table's edge, the net load OpenSTA
# computes, so they are read there.
proc kit::net_load {output kind load} {
    if {![dict exists $output own]} {
        return $load
    }
    return [expr {$load + [dict get $output own [edge $kind]]}]
}

# largest of {label value} pairs, the first on a tie
proc kit::largest {pairs} {
    set best {}
    foreach {label value} $pairs {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $label $value]
        }
    }
    return $best
}

# {label value} of the slowest or most costly group of a list {label type group} for one table
proc kit::worst {library groups kind slew load where} {
    set pairs {}
    foreach entry $groups {
        lassign $entry label - group
        set table [lindex [char::liberty::children $group $kind] 0]
        if {$table eq ""} {
            error "$where: the group of $label has no $kind"
        }
        lappend pairs $label [at $library $table $slew $load "$where, $kind of $label"]
    }
    if {![llength $pairs]} {
        error "$where has no group to read $kind from"
    }
    return [largest $pairs]
}

# Energies

# Pairs {label value} of an output edge's energy, one for each state of the other inputs in which
# a related input moves the output, labelled by the output's group. The input pin's own group is
# added for the input edge that causes the output's, which the function gives.
proc kit::energies {side output kind slew load} {
    lassign $side library facts where
    set pin [dict get $facts outputs $output]
    set pin_where "$where pin $output"
    set inputs [dict keys [dict get $facts inputs]]
    set function [Logic [dict get $pin function] $inputs "$pin_where, the function"]
    set three_state [dict get $pin three_state]
    if {$three_state ne ""} {
        set three_state [Logic $three_state $inputs "$pin_where, the three_state"]
    }
    set output_edge [edge $kind]
    set other_edge [expr {$output_edge eq "rise" ? "fall" : "rise"}]
    set output_load [net_load $pin $kind $load]

    set pairs {}
    foreach input [related $pin $inputs $pin_where] {
        set output_groups [lmap power [dict get $pin powers] {
            if {[lindex $power 1] ne $input} continue
            lindex $power 2
        }]
        set input_groups [dict get $facts input_powers $input]
        foreach state [char::logic::states [lsearch -all -inline -not -exact $inputs $input]] {
            set low [dict replace $state $input 0]
            set high [dict replace $state $input 1]
            if {$three_state ne "" && ([char::logic::value $three_state $low]
                    || [char::logic::value $three_state $high])} {
                continue
            }
            set sense [expr {[char::logic::value $function $high] - [char::logic::value $function $low]}]
            if {!$sense} {
                continue
            }
            set group [Pick $output_groups $state "$pin_where, the internal_power of $input"]
            if {$group eq ""} {
                continue
            }
            set label [Label $group $pin_where]
            set value [at $library [Table $group $kind "$pin_where, $label"] $slew $output_load \
                "$pin_where, $kind of $label"]
            set own [Pick $input_groups $state "$where pin $input, its internal_power"]
            if {$own ne ""} {
                set input_kind [expr {$sense > 0 ? $output_edge : $other_edge}]_power
                set value [expr {$value + [along $library [Table $own $input_kind "$where pin $input"] $slew \
                    "$where pin $input, $input_kind"]}]
            }
            lappend pairs $label $value
        }
    }
    return $pairs
}

# inputs with combinational arcs into an output, in the order of the arcs
proc kit::related {pin inputs where} {
    set found {}
    foreach arc [Select [dict get $pin arcs] combinational] {
        set input [lindex [char::liberty::attribute [lindex $arc 2] related_pin] 0]
        if {$input ni $inputs} {
            error "$where has an arc from $input, which is no input of the cell"
        }
        if {$input ni $found} {
            lappend found $input
        }
    }
    return $found
}

proc kit::energy {side output kind slew load} {
    set pairs [energies $side $output $kind $slew $load]
    if {![llength $pairs]} {
        error "[lindex $side 2] pin $output has no internal_power group to read $kind from"
    }
    return [largest $pairs]
}

proc kit::Table {group kind where} {
    set table [lindex [char::liberty::children $group $kind] 0]
    if {$table eq ""} {
        error "$where has no $kind"
    }
    return $table
}

# a function, three_state or when condition as a tree, which may read only the given pins
proc kit::Logic {text pins where} {
    if {$text eq ""} {
        error "$where is missing"
    }
    if {[catch {char::logic::parse $text} tree]} {
        error "garbled Liberty: $where \"$text\" cannot be read: $tree"
    }
    foreach name [char::logic::names $tree] {
        if {$name ni $pins} {
            error "$where \"$text\" reads $name, which is not among [join $pins {, }]"
        }
    }
    return $tree
}

# the group of a list whose when holds in a state, or else the one without when, or else none
proc kit::Pick {groups state where} {
    set held {}
    set plain {}
    foreach group $groups {
        set when [lindex [char::liberty::attribute $group when] 0]
        if {$when eq ""} {
            lappend plain $group
        } elseif {[char::logic::value [Logic $when [dict keys $state] "$where, a when"] $state]} {
            lappend held $group
        }
    }
    if {[llength $held] > 1} {
        error "$where has [llength $held] groups whose when holds at [char::logic::when $state]"
    }
    if {![llength $held] && [llength $plain] > 1} {
        error "$where has [llength $plain] groups without when"
    }
    return [lindex [concat $held $plain] 0]
}

# Report

proc kit::fF {pf} { format %.2f [expr {$pf * 1000}] }
proc kit::ratio {ours theirs} {
    if {$theirs == 0} {
        return -
    }
    format %.2f [expr {double($ours) / $theirs}]
}

proc kit::point {slew load} {
    return "[format %g [expr {$slew * 1000}]] ps, [format %g [expr {$load * 1000}]] fF"
}

proc kit::code {label} {
    return "`[string map {| \\|} $label]`"
}

proc kit::counterpart {cell} {
    return [regsub {^camux_} $cell sg13g2_]
}

# Rows of one output at every point. The figure command, called with a side {library facts where},
# the output, a table kind, a slew and a load, gives {label value}.
proc kit::rows {ours theirs output kinds points figure {prefix ""}} {
    set lines {}
    foreach kind $kinds {
        lassign [expr {[string match *_power $kind] ? {fJ %.2f} : {ps %.1f}}] unit form
        foreach {slew load} $points {
            lassign [{*}$figure $ours $output $kind $slew $load] our_label our_value
            lassign [{*}$figure $theirs $output $kind $slew $load] kit_label kit_value
            lappend lines "| $prefix$kind ($unit) | [point $slew $load]\
                | [format $form [expr {$our_value * 1000}]] | [code $our_label]\
                | [format $form [expr {$kit_value * 1000}]] | [code $kit_label] | [ratio $our_value $kit_value] |"
        }
    }
    return $lines
}

proc kit::Select {arcs types} {
    return [lmap arc $arcs {if {[lindex $arc 1] ni $types} continue; set arc}]
}

# {label value} of the slowest arc of some types into an output
proc kit::delay {types side output kind slew load} {
    lassign $side library facts where
    set pin [dict get $facts outputs $output]
    worst $library [Select [dict get $pin arcs] $types] $kind $slew [net_load $pin $kind $load] \
        "$where pin $output"
}

# Lines of one cell at one corner
proc kit::compare {ours theirs cell points} {
    variable delays
    variable energies
    lassign $ours - our_facts
    lassign $theirs - kit_facts
    set kit_cell [counterpart $cell]
    foreach {side other side_name other_name} [list $our_facts $kit_facts $cell $kit_cell $kit_facts $our_facts $kit_cell $cell] {
        foreach key {inputs outputs} {
            foreach pin [dict keys [dict get $side $key]] {
                if {![dict exists $other $key $pin]} {
                    error "$side_name has the [string trimright $key s] $pin and $other_name has not"
                }
            }
        }
    }
    if {![dict size [dict get $our_facts outputs]]} {
        return {}
    }

    set lines [list "### $cell and $kit_cell" "" "| input | $cell (fF) | $kit_cell (fF) | ratio |" "|---|---|---|---|"]
    foreach pin [lsort [dict keys [dict get $our_facts inputs]]] {
        set our_cap [dict get $our_facts inputs $pin]
        set kit_cap [dict get $kit_facts inputs $pin]
        lappend lines "| $pin | [fF $our_cap] | [fF $kit_cap] | [ratio $our_cap $kit_cap] |"
    }

    foreach output [lsort [dict keys [dict get $our_facts outputs]]] {
        lappend lines {*}[notes $output [list $cell $our_facts $kit_cell $kit_facts]]
        lappend lines "" "| output $output | point | $cell | arc | $kit_cell | arc | ratio |" \
            "|---|---|---|---|---|---|---|"
        lappend lines {*}[rows $ours $theirs $output $delays $points {kit::delay combinational}]
        lappend lines {*}[rows $ours $theirs $output $energies $points kit::energy]
        lappend lines {*}[three_state $ours $theirs $cell $output $points]
    }
    return $lines
}

# Lines on an output's own capacitance and on inputs with energy of their own, from pairs of a
# cell and its facts
proc kit::notes {output cells} {
    set loads {}
    set owners {}
    set count 0
    foreach {cell facts} $cells {
        set pin [dict get $facts outputs $output]
        if {[dict exists $pin own]} {
            lappend loads "[fF [dict get $pin own rise]] fF rising and [fF [dict get $pin own fall]] fF\
                falling in $cell"
        }
        set pins [lmap input [related $pin [dict keys [dict get $facts inputs]] "$cell pin $output"] {
            if {![llength [dict get $facts input_powers $input]]} continue
            set input
        }]
        if {[llength $pins]} {
            lappend owners "[Words $pins] in $cell"
            incr count [llength $pins]
        }
    }
    set lines {}
    if {[llength $loads]} {
        lappend lines "" "$output is a three-state output, so its tables are read at the external load plus\
            its own capacitance, which is [Words $loads]."
    }
    if {[llength $owners]} {
        lassign [expr {$count == 1 ? {has its} : {have their}}] verb own
        lappend lines "" "Of the inputs with arcs into $output, only [Words $owners] $verb $own own\
            internal_power, which the energies below include."
    }
    return $lines
}

proc kit::Words {list} {
    if {[llength $list] < 2} {
        return [join $list]
    }
    return "[join [lrange $list 0 end-1] {, }] and [lindex $list end]"
}

# Enable and disable delays, where both libraries have the arc
proc kit::three_state {ours theirs cell output points} {
    set kit_cell [counterpart $cell]
    set our_arcs [dict get [lindex $ours 1] outputs $output arcs]
    set kit_arcs [dict get [lindex $theirs 1] outputs $output arcs]
    set lines {}
    set rows {}
    foreach type {three_state_enable three_state_disable} {
        set our_groups [Select $our_arcs $type]
        set kit_groups [Select $kit_arcs $type]
        set our_has [llength $our_groups]
        set kit_has [llength $kit_groups]
        if {$our_has && $kit_has} {
            lappend rows {*}[rows $ours $theirs $output {cell_rise cell_fall} $points [list kit::delay $type] "$type "]
        } elseif {$our_has || $kit_has} {
            set has [expr {$our_has ? $cell : $kit_cell}]
            set lacks [expr {$our_has ? $kit_cell : $cell}]
            lappend lines "" "$has has $type arcs into $output and $lacks has none, so they are not compared."
        }
    }
    if {[llength $rows]} {
        set lines [linsert $lines 0 "" "Three-state delays of $output, the slowest arc of each kind:" "" \
            "| arc and table | point | $cell | arc | $kit_cell | arc | ratio |" \
            "|---|---|---|---|---|---|---|" {*}$rows]
    }
    return $lines
}

proc kit::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "cannot name the commit: [lindex [split $commit \n] 0]"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "cannot read the state of the checkout: [lindex [split $changes \n] 0]"
    }
    if {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc kit::main {arguments} {
    variable kit_height
    set options [options $arguments]
    set command "tclsh study/kit_comparison.tcl [join [lmap word $arguments {
        expr {[regexp {^[\w./-]+$} $word] ? $word : "\"$word\""}
    }]]"
    set commit [commit]
    set cells [dict get $options -cells]
    set points [dict get $options -points]

    set corners {}
    set areas {}
    foreach our_path [dict get $options -ours] kit_path [dict get $options -kit] {
        set our_library [char::liberty::library $our_path]
        set kit_library [char::liberty::library $kit_path]
        units $our_library $our_path
        units $kit_library $kit_path
        set corner [corner $our_library $our_path]
        set kit_corner [corner $kit_library $kit_path]
        if {[lindex $corner 0] != [lindex $kit_corner 0] || [lindex $corner 1] != [lindex $kit_corner 1]} {
            error "$our_path is at [join $corner { V, }] C and $kit_path at [join $kit_corner { V, }] C"
        }
        set sections {}
        foreach cell $cells {
            set kit_cell [counterpart $cell]
            set our_facts [facts $our_library $our_path $cell]
            set kit_facts [facts $kit_library $kit_path $kit_cell]
            foreach name [list $cell $kit_cell] facts [list $our_facts $kit_facts] path [list $our_path $kit_path] {
                set area [dict get $facts area]
                if {[dict exists $areas $name] && [lindex [dict get $areas $name] 0] != $area} {
                    error "$name has the area $area in $path and [join [dict get $areas $name] { in }]"
                }
                dict set areas $name [list $area $path]
            }
            set section [compare [list $our_library $our_facts "$our_path: $cell"] \
                [list $kit_library $kit_facts "$kit_path: $kit_cell"] $cell $points]
            if {[llength $section]} {
                lappend sections {*}$section ""
            }
        }
        lappend corners [list $corner $our_path $kit_path $sections]
    }

    set our_height [template::get height]
    set lines [list "Generated by `$command` at commit $commit. Edit the script, not this file." ""]
    lappend lines "# Our cells beside the kit's" ""
    set taller [format %.1f [expr {100.0 * ($kit_height / $our_height - 1)}]]
    lappend lines "Each built camux cell is set here beside its counterpart in the kit's sg13g2_stdcell\
        library, with all figures read from the Liberty files of both. Our cells are drawn on the\
        $our_height um camux8t template and the kit's on its $kit_height um CoreSite, which makes a kit\
        cell $taller % larger in area than one of ours of the same width." ""
    lappend lines "| corner | ours | kit |" "|---|---|---|"
    foreach corner $corners {
        lassign $corner at our_path kit_path
        lappend lines "| [join $at { V, }] C | `$our_path` | `$kit_path` |"
    }

    lappend lines "" "## How figures are read" ""
    lappend lines "Delays (cell_rise, cell_fall), output slews (rise_transition, fall_transition) and\
        switching energies (rise_power, fall_power) are read at the points below, each an input slew and\
        an external load on the output. The index grids differ between the two libraries and even between\
        the rise and fall tables of one kit arc, so each value is interpolated bilinearly between the four\
        entries around its point on its own table's index_1 (input slew) and index_2 (load). A point outside\
        a table's index range stops the script rather than being extrapolated." ""
    lappend lines "| input slew (ps) | external load (fF) |" "|---|---|"
    foreach {slew load} $points {
        lappend lines "| [format %g [expr {$slew * 1000}]] | [format %g [expr {$load * 1000}]] |"
    }
    lappend lines "" "Where several arcs lead into an output (one per related pin, or one per when condition),\
        each figure is taken from the slowest arc, the one with the largest value, and that arc is named\
        beside it. Input capacitance is the pin's capacitance attribute, and ratios are ours over the kit's."

    lappend lines "" "### Load on a three-state output" ""
    lappend lines "A plain output's tables are read at the external load. A three-state output's tables are\
        indexed by the whole net load, the external load plus the output pin's own capacitance, which is\
        also the load OpenSTA computes because it counts the driving pin. In the kit's sg13g2_ebufn_2,\
        index_2 starts at 1 fF plus Z's rise_capacitance in the rise tables and at 1 fF plus its\
        fall_capacitance in the fall tables. So every table of a three-state output, energies included,\
        is read at the external load plus that library's own capacitance of the pin for the table's edge.\
        That is rise_capacitance for cell_rise, rise_transition and rise_power, fall_capacitance for the\
        fall tables, and capacitance where a library gives no value by edge. A three-state output without\
        a capacitance stops the script. Our Liberty must index its three-state tables the same way, or our\
        figures are read one pin capacitance too heavy. Our internal energy of a three-state output leaves\
        out half the C*V^2 of the pin's own capacitance, because OpenSTA's switching power counts it with\
        the net. The kit's Liberty does not say whether its energy holds it, so the energies of three-state\
        cells below are not compared like for like."

    lappend lines "" "### Energy of an edge" ""
    lappend lines "Energies are in fJ per output transition. The energy of an output edge caused by an edge\
        of the input P is the output's internal_power table related to P for the output's edge plus P's\
        own internal_power table (an input pin's group, read at the input slew alone) for P's edge. Which\
        edge of P goes with which output edge follows from the output's function in each state of the\
        other inputs. Where the output follows P, an output rise comes from a rise of P, and where it\
        follows !P, from a fall of P. In each state the group whose when holds is taken, on the output and\
        on P alike, or the group without when where none holds. An input with no internal_power of its own\
        adds nothing, and a state with no group on the output is left out. States in which P does not move\
        the output, or in which a three-state output is disabled, are not compared, and neither are the\
        enable pin's groups. Each figure is the largest over the related pins and states, named by its\
        output group." ""
    lappend lines "In the kit's sg13g2_mux2_1, for example, X rises on a fall of S when A0 is high and A1 is\
        low. That energy is the rise_power of X's group `S when (A0 * !A1)` plus the fall_power of the group\
        of S without when, since neither of the conditions of S's other groups, (A0 * A1) and\
        (!A0 * !A1), holds."

    lappend lines "" "## Area" "" \
        "| cell | area (um2) | width (um) | kit cell | area (um2) | width (um) | ratio |" \
        "|---|---|---|---|---|---|---|"
    foreach cell $cells {
        set kit_cell [counterpart $cell]
        set our_area [lindex [dict get $areas $cell] 0]
        set kit_area [lindex [dict get $areas $kit_cell] 0]
        lappend lines "| $cell | [format %.2f $our_area] | [format %.2f [expr {$our_area / $our_height}]]\
            | $kit_cell | [format %.2f $kit_area] | [format %.2f [expr {$kit_area / $kit_height}]]\
            | [ratio $our_area $kit_area] |"
    }

    foreach corner $corners {
        lassign $corner at - - sections
        lappend lines "" "## [join $at { V, }] C" ""
        if {[llength $sections]} {
            lappend lines {*}[lrange $sections 0 end-1]
        } else {
            lappend lines "None of the cells has a timing arc."
        }
    }

    set out [dict get $options -out]
    file mkdir [file dirname $out]
    common::write_file $out [join $lines \n]\n
    puts "wrote $out: [llength $cells] cells at [llength $corners] corners"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit::main $argv} message]} {
        puts stderr "kit_comparison: $message"
        exit 1
    }
}
