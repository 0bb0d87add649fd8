#!/usr/bin/env tclsh
# How far our Liberty moves against a characterisation with tighter simulator settings

namespace eval conv {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Percent by which no value may move
    variable limit 0.2
    # A difference is taken relative to the larger magnitude of the pair, and never relative to less
    # than this floor, in the library's own units (1 fJ, 1 ps, 1 fF, 0.001 pW). Switching energy is a
    # difference of supply charges, so it can sit near zero, where a few attojoules would otherwise
    # count as a large share.
    variable floor 1e-3
    # The reference keeps signoff's other settings. A run of camux_inv_1 at reltol 1e-6 and a
    # thousandth of the ramp moves none of its values by more than 0.04% from it.
    variable reference {-reltol 1e-5 -trtol 0.15 -ramp_steps 500 -longest_step 20e-12}
    variable corners {tt ss}
    variable cells {camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2}
}

source [file join $conv::root common common.tcl]
source [file join $conv::root char liberty.tcl]
source [file join $conv::root char cells.tcl]

proc conv::usage {} {
    return "usage: convergence.tcl compare FIRST.lib SECOND.lib \[-limit PERCENT\] \[-floor VALUE\]
       convergence.tcl run \[-out DIR\] \[-jobs N\] \[-limit PERCENT\] \[-floor VALUE\]"
}

proc conv::options {arguments defaults} {
    set options [common::options $arguments $defaults {} [usage]]
    foreach key {-limit -floor} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$key takes a number of at least zero, not \"$value\""
        }
    }
    return $options
}

# Reading

proc conv::Number {text where} {
    if {![string is double -strict $text]} {
        error "garbled Liberty: $where holds \"$text\", which is no number"
    }
    return [expr {double($text)}]
}

# One name for a timing or internal_power group: its related pin, its condition and its type
proc conv::Arc {group} {
    set words [list from [lindex [char::liberty::attribute $group related_pin] 0]]
    set when [lindex [char::liberty::attribute $group when] 0]
    if {$when ne ""} {
        lappend words when $when
    }
    set type [lindex [char::liberty::attribute $group timing_type] 0]
    if {$type ne ""} {
        lappend words $type
    }
    return [join $words]
}

# Every value of a library as a dict of key and {kind value place}. A key names the cell, pin,
# arc and kind, and for a table entry its row and column.
proc conv::values {path} {
    set library [char::liberty::library $path]
    set found {}
    foreach cell [char::liberty::children $library cell] {
        set name [lindex $cell 1]
        foreach value [char::liberty::attribute $cell cell_leakage_power] {
            Add found $path [list $name cell_leakage_power] cell_leakage_power $value
        }
        foreach group [char::liberty::children $cell leakage_power] {
            set when [lindex [char::liberty::attribute $group when] 0]
            Add found $path [list $name leakage_power when $when] leakage_power \
                [lindex [char::liberty::attribute $group value] 0]
        }
        foreach pin [char::liberty::children $cell pin] {
            set pin_name [lindex $pin 1]
            foreach kind {capacitance rise_capacitance fall_capacitance} {
                foreach value [char::liberty::attribute $pin $kind] {
                    Add found $path [list $name $pin_name $kind] $kind $value
                }
            }
            foreach group [concat [char::liberty::children $pin timing] [char::liberty::children $pin internal_power]] {
                set arc [Arc $group]
                foreach table [lindex $group 3] {
                    Table found $path [list $name $pin_name $arc] $table
                }
            }
        }
    }
    return $found
}

proc conv::Add {found_name path key kind text {place ""}} {
    upvar 1 $found_name found
    set where [Where $key $place]
    if {[dict exists $found $key]} {
        error "garbled Liberty in $path: $where comes twice"
    }
    dict set found $key [list $kind [Number $text "$where in $path"] $place]
}

# The entries of one table, each keyed by its row and column and placed by its index values. The
# index values are compared too, because the load index of a three-state output holds the output's
# own capacitance, which moves a little with the settings like any other value.
proc conv::Table {found_name path key table} {
    upvar 1 $found_name found
    set kind [lindex $table 0]
    set where "[join $key] $kind in $path"
    set first [lmap text [char::liberty::numbers $table index_1] {Number $text "index_1 of $where"}]
    set second [lmap text [char::liberty::numbers $table index_2] {Number $text "index_2 of $where"}]
    set entries [char::liberty::numbers $table values]
    if {![llength $first] || ![llength $second] || [llength $entries] != [llength $first] * [llength $second]} {
        error "garbled Liberty: $where has [llength $entries] values for a\
            [llength $first] by [llength $second] index"
    }
    set at 0
    for {set row 0} {$row < [llength $first]} {incr row} {
        for {set column 0} {$column < [llength $second]} {incr column} {
            Add found $path [concat $key $kind [list $row $column]] $kind [lindex $entries $at] \
                "at [char::liberty::number [lindex $first $row]], [char::liberty::number [lindex $second $column]]"
            incr at
        }
    }
    foreach index {index_1 index_2} values [list $first $second] {
        for {set at 0} {$at < [llength $values]} {incr at} {
            Add found $path [concat $key $kind [list $index $at]] $index [lindex $values $at] \
                "$index entry [expr {$at + 1}]"
        }
    }
}

# Comparing

proc conv::difference {first second floor} {
    if {$first == $second} {
        return 0.0
    }
    return [expr {100.0 * abs($first - $second) / max(abs($first), abs($second), $floor)}]
}

# The largest difference of each kind, and overall under the kind "overall", as a dict of kind and
# {percent where first second}, and the count of values that moved past the limit. Files that do
# not hold the same values fail.
proc conv::compare {first_path second_path floor limit} {
    set first [values $first_path]
    set second [values $second_path]
    foreach {one other one_path} [list $first $second $first_path $second $first $second_path] {
        dict for {key entry} $one {
            if {![dict exists $other $key]} {
                error "[Where $key [lindex $entry 2]] is only in $one_path"
            }
        }
    }
    set largest {}
    set over 0
    dict for {key entry} $first {
        lassign $entry kind value place
        set against [lindex [dict get $second $key] 1]
        set percent [difference $value $against $floor]
        if {$percent > $limit} {
            incr over
        }
        foreach group [list $kind overall] {
            if {![dict exists $largest $group] || $percent > [lindex [dict get $largest $group] 0]} {
                dict set largest $group [list $percent [Where $key $place] $value $against]
            }
        }
    }
    return [list $largest $over]
}

# The cell, pin, arc and kind of a key, with the table entry's place
proc conv::Where {key place} {
    if {$place ne ""} {
        set key [lrange $key 0 end-2]
    }
    return [string trim "[join $key] $place"]
}

proc conv::report {largest} {
    set lines {}
    set kinds [lsort [lsearch -all -inline -not -exact [dict keys $largest] overall]]
    foreach kind [concat $kinds overall] {
        lassign [dict get $largest $kind] percent where first second
        lappend lines [format "%-20s %8.4f%%  %s (%s against %s)" $kind $percent $where \
            [char::liberty::number $first] [char::liberty::number $second]]
    }
    return $lines
}

# Prints the comparison and returns the count of values past the limit.
proc conv::check {first_path second_path options} {
    lassign [compare $first_path $second_path [dict get $options -floor] [dict get $options -limit]] largest over
    puts "$first_path against $second_path, floor [dict get $options -floor]"
    puts [join [report $largest] \n]
    return $over
}

# Characterising

# Both corners at the product and the reference settings, from the repository's root
proc conv::run {options} {
    variable root
    variable reference
    variable corners
    variable cells
    set out [dict get $options -out]
    set over 0
    foreach corner $corners {
        set name [char::cells::library_name [char::cells::corner [file join $root signoff camux.limits.toml] $corner]]
        set paths {}
        foreach {setting extra} [list product {} reference $reference] {
            set path [file join $out $setting $name.lib]
            if {[catch {exec [info nameofexecutable] [file join $root char characterise.tcl] -corner $corner \
                    -cells $cells -out $path -jobs [dict get $options -jobs] -work [file join $out work $setting] \
                    {*}$extra >@stdout 2>@stderr}]} {
                error "the $setting characterisation at $corner failed"
            }
            lappend paths $path
        }
        incr over [check {*}$paths $options]
    }
    return $over
}

proc conv::main {arguments} {
    variable limit
    variable floor
    set defaults [dict create -limit $limit -floor $floor]
    switch -- [lindex $arguments 0] {
        compare {
            if {[llength $arguments] < 3} {
                error [usage]
            }
            set options [options [lrange $arguments 3 end] $defaults]
            set over [check {*}[lrange $arguments 1 2] $options]
        }
        run {
            set options [options [lrange $arguments 1 end] [dict merge $defaults \
                [dict create -out build/convergence -jobs 2]]]
            set over [run $options]
        }
        default {
            error [usage]
        }
    }
    if {$over} {
        error "$over [expr {$over == 1 ? "value" : "values"}] moved by more than [dict get $options -limit]%"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {conv::main $argv} message]} {
        puts stderr "convergence: $message"
        exit 1
    }
}
