#!/usr/bin/env tclsh
# Verilog models of the cells of the typical Liberty library

set char_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $char_folder] common common.tcl]
foreach part {logic liberty} {
    source [file join $char_folder $part.tcl]
}

namespace eval char::verilog {
    # Specify delays are the table entries at this row and column (from 0), a 40 ps input edge
    # into 10 fF per unit of drive on the standard grid.
    variable row 1
    variable column 2
}

proc char::verilog::usage {} {
    return "usage: verilog.tcl -lib TYPICAL.lib \[-out DIR\] \[-cells \"CELL ...\"\]"
}

# {delay slew load} of a table at the typical point, the delay as printed in Liberty
proc char::verilog::entry {table} {
    variable row
    variable column
    set slews [char::liberty::numbers $table index_1]
    set loads [char::liberty::numbers $table index_2]
    set values [char::liberty::numbers $table values]
    if {$row >= [llength $slews] || $column >= [llength $loads]} {
        error "[lindex $table 0] has [llength $slews] by [llength $loads] entries, too few for the typical point"
    }
    return [list [lindex $values [expr {$row * [llength $loads] + $column}]] \
        [lindex $slews $row] [lindex $loads $column]]
}

proc char::verilog::module {cell library command} {
    variable row
    variable column
    set name [lindex $cell 1]
    set inputs {}
    set outputs {}
    foreach pin [char::liberty::children $cell pin] {
        switch -- [char::liberty::attribute $pin direction] {
            input { lappend inputs [lindex $pin 1] }
            output { lappend outputs $pin }
            default { error "$name: pin [lindex $pin 1] is neither input nor output" }
        }
    }
    set lines [list "// Made by: $command" "`timescale 1ns / 1ps" ""]
    set names [concat $inputs [lmap pin $outputs {lindex $pin 1}]]
    if {[llength $names]} {
        lappend lines "module $name ([join $names {, }]);"
    } else {
        lappend lines "module $name;"
    }
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    foreach pin $outputs {
        lappend lines "    output [lindex $pin 1];"
    }
    if {[llength $outputs]} {
        lappend lines ""
    }
    set paths {}
    set combinational 0
    set point {}
    set own_lines {}
    foreach pin $outputs {
        set output [lindex $pin 1]
        set function [char::logic::verilog [char::logic::parse [lindex [char::liberty::attribute $pin function] 0]]]
        set enable [lindex [char::liberty::attribute $pin three_state] 0]
        if {$enable eq ""} {
            lappend lines "    assign $output = $function;"
        } else {
            set tree [char::logic::parse $enable]
            lappend lines "    assign $output = [char::logic::Operand $tree] ? 1'bz : $function;"
        }

        # A three-state output's index_2 holds its own capacitance, rise or fall by the table, which
        # is taken off to give the load of the point.
        set own {cell_rise 0 cell_fall 0}
        if {$enable ne ""} {
            foreach kind {cell_rise cell_fall} key {rise_capacitance fall_capacitance} {
                set value [lindex [char::liberty::attribute $pin $key] 0]
                if {$value eq ""} {
                    set value [lindex [char::liberty::attribute $pin capacitance] 0]
                }
                if {![string is double -strict $value]} {
                    error "$name: the three-state output $output has no $key"
                }
                dict set own $kind $value
            }
            lappend own_lines "    // $output's index_2 adds its own capacitance,\
                [dict get $own cell_rise] pF in rise and [dict get $own cell_fall] pF in fall"
        }

        # slowest arc of each kind from each pin
        set related {}
        set worst {}
        foreach timing [char::liberty::children $pin timing] {
            set from [lindex [char::liberty::attribute $timing related_pin] 0]
            set type [lindex [char::liberty::attribute $timing timing_type] 0]
            if {$type eq ""} {
                set type combinational
            }
            if {$type ni {combinational three_state_enable three_state_disable}} {
                error "$name: the $type arc from $from to $output is not modelled"
            }
            if {$from ni $related} {
                lappend related $from
            }
            foreach kind {cell_rise cell_fall} {
                set table [lindex [char::liberty::children $timing $kind] 0]
                if {$table eq ""} continue
                lassign [entry $table] delay slew load
                set load [expr {$load - [dict get $own $kind]}]
                set key [list $from $type $kind]
                if {![dict exists $worst $key] || $delay > [dict get $worst $key]} {
                    dict set worst $key $delay
                }
                if {![llength $point]} {
                    set point [list $slew $load]
                } elseif {$slew != [lindex $point 0] || abs($load - [lindex $point 1]) > 1e-5 * [lindex $point 1]} {
                    error "$name: the $kind table from $from to $output is at input slew $slew ns and load\
                        [char::liberty::number $load] pF, where other tables are at [lindex $point 0] ns and\
                        [char::liberty::number [lindex $point 1]] pF"
                }
            }
        }
        foreach from $related {
            set delays {}
            foreach {type kind} {combinational cell_rise combinational cell_fall three_state_disable cell_rise
                    three_state_enable cell_rise three_state_disable cell_fall three_state_enable cell_fall} {
                set key [list $from $type $kind]
                lappend delays [expr {[dict exists $worst $key] ? [dict get $worst $key] : ""}]
            }
            lassign $delays rise fall off_low on_high off_high on_low
            if {$off_low eq "" && $on_high eq "" && $off_high eq "" && $on_low eq ""} {
                foreach kind {cell_rise cell_fall} value [list $rise $fall] {
                    if {$value eq ""} {
                        error "$name: the arc from $from to $output has no $kind"
                    }
                }
                lappend paths "        ($from => $output) = ($rise, $fall);"
                incr combinational
                continue
            }

            # An enable pin's own 01 and 10 are those of its enable arc.
            if {$rise eq ""} {
                set rise $on_high
            }
            if {$fall eq ""} {
                set fall $on_low
            }
            set delays [list $rise $fall $off_low $on_high $off_high $on_low]
            foreach value $delays transition {01 10 0z z1 1z z0} {
                if {$value eq ""} {
                    error "$name: the three-state arcs from $from to $output give no $transition delay"
                }
            }
            lappend paths "        ($from => $output) = ([join $delays {, }]);"
        }
    }
    if {[llength $paths]} {
        lassign $point slew load
        lappend lines "" "    // the slowest cell_rise and cell_fall of each pin's arcs in $library at input slew $slew ns\
            (index_1 entry [expr {$row + 1}]), load [char::liberty::number $load] pF (index_2 entry [expr {$column + 1}])"
        lappend lines {*}$own_lines
        if {[llength $paths] > $combinational} {
            lappend lines "    // three-state paths list 01, 10, 0z, z1, 1z and z0"
        }
        lappend lines "    specify" {*}$paths "    endspecify"
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

proc char::verilog::main {arguments} {
    set options [common::options $arguments [dict create -out build/verilog -cells {}] -lib [usage]]
    set command "tclsh char/verilog.tcl [join [lmap word $arguments {
        expr {[regexp {^[\w./-]+$} $word] ? $word : "\"$word\""}
    }]]"
    set library [char::liberty::read [dict get $options -lib]]
    set wanted [dict get $options -cells]
    set cells [char::liberty::children $library cell]
    set found [lmap cell $cells {lindex $cell 1}]
    foreach name $wanted {
        if {$name ni $found} {
            error "[dict get $options -lib] has no cell $name"
        }
    }
    file mkdir [dict get $options -out]
    set written 0
    foreach cell $cells {
        if {[llength $wanted] && [lindex $cell 1] ni $wanted} continue
        set path [file join [dict get $options -out] [lindex $cell 1].v]
        common::write_file $path [module $cell [lindex $library 1] $command]
        incr written
    }
    puts "wrote $written Verilog models in [dict get $options -out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
