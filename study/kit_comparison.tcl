#!/usr/bin/env tclsh
# Our cells beside the SG13G2 kit's, from the Liberty files of both

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {camux_inv_1 camux_mux2_1 camux_ebufn_2}
    # Slew (ns) and load (pF) pairs, fast into light, middle and slow into heavy. The slow slew and
    # heavy load are the last entries of our drive-1 tables, and the light load lies just inside
    # the kit's ebufn tables, whose load index starts at 1 fF plus the output pin's own capacitance.
    variable points {0.0186 0.01 0.16 0.04 1.28 0.16}
    # height of the kit's CoreSite in sg13g2_stdcell.lef, in um
    variable kit_height 3.78
    variable delays {cell_rise cell_fall rise_transition fall_transition}
    variable energies {rise_power fall_power}
    variable slew_variables {input_net_transition input_transition_time}
}

source [file join $kit::root common common.tcl]
source [file join $kit::root char liberty.tcl]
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

# Area, inputs and outputs of one cell. Each output holds its arcs as {label type group} and its
# internal_power groups as {label pin group}.
proc kit::facts {library path name} {
    set group [cell $library $path $name]
    set where "$path: $name"
    set facts [dict create area [Number $group area $where] inputs {} outputs {}]
    foreach pin [char::liberty::children $group pin] {
        set pin_name [lindex $pin 1]
        set pin_where "$where pin $pin_name"
        switch -- [Value $pin direction $pin_where] {
            input {
                dict set facts inputs $pin_name [Number $pin capacitance $pin_where]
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
    return [dict create arcs $arcs powers $powers]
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

# table value at a slew and load, interpolated bilinearly
proc kit::at {library table slew load where} {
    variable slew_variables
    set template [Template $library [lindex $table 1] $where]
    set first [Value $template variable_1 "template [lindex $table 1]" -]
    set second [Value $template variable_2 "template [lindex $table 1]" -]
    if {$first ni $slew_variables || $second ne "total_output_net_capacitance"} {
        error "$where is indexed by $first and $second, not by input slew and load"
    }
    set slews [Index $table index_1 $where]
    set loads [Index $table index_2 $where]
    set values [char::liberty::numbers $table values]
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        error "garbled Liberty: $where has [llength $values] values for\
            [llength $slews] slews by [llength $loads] loads"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "garbled Liberty: the values of $where hold \"$value\""
        }
    }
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

# Rows of one output at every point, each the largest over a list of groups {label type group}
proc kit::rows {ours theirs output our_groups kit_groups kinds points {prefix ""}} {
    lassign $ours our_library - our_where
    lassign $theirs kit_library - kit_where
    set lines {}
    foreach kind $kinds {
        lassign [expr {[string match *_power $kind] ? {fJ %.2f} : {ps %.1f}}] unit form
        foreach {slew load} $points {
            lassign [worst $our_library $our_groups $kind $slew $load "$our_where pin $output"] our_label our_value
            lassign [worst $kit_library $kit_groups $kind $slew $load "$kit_where pin $output"] kit_label kit_value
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

# internal_power groups of the pins that have combinational arcs into the output
proc kit::powers {output} {
    set related [lmap arc [Select [dict get $output arcs] combinational] {
        lindex [char::liberty::attribute [lindex $arc 2] related_pin] 0
    }]
    return [lmap power [dict get $output powers] {if {[lindex $power 1] ni $related} continue; set power}]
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
        set our_output [dict get $our_facts outputs $output]
        set kit_output [dict get $kit_facts outputs $output]
        lappend lines "" "| output $output | point | $cell | arc | $kit_cell | arc | ratio |" \
            "|---|---|---|---|---|---|---|"
        lappend lines {*}[rows $ours $theirs $output [Select [dict get $our_output arcs] combinational] \
            [Select [dict get $kit_output arcs] combinational] $delays $points]
        lappend lines {*}[rows $ours $theirs $output [powers $our_output] [powers $kit_output] $energies $points]
        lappend lines {*}[three_state $ours $theirs $cell $output $points]
    }
    return $lines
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
            lappend rows {*}[rows $ours $theirs $output $our_groups $kit_groups {cell_rise cell_fall} $points "$type "]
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
        switching energies (the internal_power tables rise_power and fall_power) are read at the points\
        below. The kit's index grids differ from ours, and in the kit's ebufn even the rise and fall\
        tables of one arc differ, so each value is interpolated bilinearly between the four entries\
        around the point on its own table's index_1 (input slew) and index_2 (load). A point outside a\
        table's index range stops the script rather than being extrapolated." ""
    lappend lines "| input slew (ps) | load (fF) |" "|---|---|"
    foreach {slew load} $points {
        lappend lines "| [format %g [expr {$slew * 1000}]] | [format %g [expr {$load * 1000}]] |"
    }
    lappend lines "" "Where several arcs lead into an output (one per related pin, or one per when condition),\
        each figure is taken from the slowest arc, the one with the largest value, and that arc is named\
        beside it. Energies come from the output's internal_power groups of the same related pins, again\
        the largest, in fJ per output transition. The enable pin's internal_power groups and the input\
        pins' passive power are left out. Input capacitance is the pin's capacitance attribute, and ratios\
        are ours over the kit's."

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
