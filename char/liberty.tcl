# Liberty writer and reader

namespace eval char::liberty {}

proc char::liberty::number {value} {
    set text [format %.6g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc char::liberty::row {values} {
    return [join [lmap value $values {number $value}] ", "]
}

proc char::liberty::table {indent kind template slews loads rows} {
    set lines [list "$indent$kind ($template) \{"]
    lappend lines "$indent  index_1 (\"[row $slews]\");"
    lappend lines "$indent  index_2 (\"[row $loads]\");"
    set quoted [lmap values $rows {format {"%s"} [row $values]}]
    lappend lines "$indent  values ( \\"
    lappend lines "$indent    [join $quoted ", \\\n$indent    "] \\"
    lappend lines "$indent  );"
    lappend lines "$indent\}"
    return $lines
}

# library: name, command, corner, slews, loads, released (the share of its enabled current at which
# a disabled output counts as let go) and cells (each cell's data by name)
proc char::liberty::write {path library} {
    dict with library {}
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set lines [list "/* Made by: $command */"]
    lappend lines "library ($name) \{"
    lappend lines "  comment : \"camux, characterised with ngspice at process [dict get $corner process], [number $vdd] V,\
        [number $temp] C. The internal energy of an edge is the mean of the energy that VDD gives and the\
        charge that VSS takes times VDD, less half the load's C*V^2 where the output moves. Rise and fall add up\
        to the energy that a cycle draws, less the load's C*V^2 and leakage. From the VDD current alone, the\
        whole C*V^2 would lie in the rise and some falls would come out slightly negative. A\
        three_state_disable delay runs from the enable pin's 50% until the current that the output drives\
        into a hold at VDD/2 has fallen to [number [expr {100 * $released}]]% of its enabled value. The load\
        index of a three-state output's rise tables is the load plus its rise_capacitance, and that of its\
        fall tables the load plus its fall_capacitance, because OpenSTA adds that capacitance to the net\
        and the simulated cell already holds it. The C*V^2 taken out of its energy is that of the index.\";"
    lappend lines "  delay_model : table_lookup;"
    lappend lines "  time_unit : \"1ns\";"
    lappend lines "  voltage_unit : \"1V\";"
    lappend lines "  current_unit : \"1uA\";"
    lappend lines "  pulling_resistance_unit : \"1kohm\";"
    lappend lines "  leakage_power_unit : \"1pW\";"
    lappend lines "  capacitive_load_unit (1, pf);"
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50;" "  output_threshold_pct_$edge : 50;"
        lappend lines "  slew_lower_threshold_pct_$edge : 20;" "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "  slew_derate_from_library : 1;"
    lappend lines "  nom_process : 1;" "  nom_voltage : [number $vdd];" "  nom_temperature : [number $temp];"
    lappend lines "  operating_conditions ($name) \{" "    process : 1;" "    voltage : [number $vdd];" \
        "    temperature : [number $temp];" "  \}"
    lappend lines "  default_operating_conditions : $name;"
    lappend lines "  voltage_map (VDD, [number $vdd]);" "  voltage_map (VSS, 0);"
    lappend lines "  default_max_transition : [number [lindex $slews end]];"
    lappend lines "  default_input_pin_cap : 0;" "  default_output_pin_cap : 0;" "  default_inout_pin_cap : 0;"
    lappend lines "  default_fanout_load : 1;" "  default_leakage_power_density : 0;" "  default_cell_leakage_power : 0;"
    lappend lines "  lu_table_template (delay_template_7x7) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 (\"[row $slews]\");" \
        "    index_2 (\"[row $loads]\");" "  \}"
    lappend lines "  power_lut_template (energy_template_7x7) \{" "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 (\"[row $slews]\");" \
        "    index_2 (\"[row $loads]\");" "  \}"
    dict for {cell data} $cells {
        lappend lines {*}[Cell $cell $data $slews]
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    common::write_file $path [join $lines \n]\n
}

proc char::liberty::Cell {cell data slews} {
    set lines [list "  cell ($cell) \{" "    area : [number [dict get $data area]];"]
    if {[dict get $data kind] in {tap fill}} {
        if {[dict get $data kind] eq "fill"} {
            lappend lines "    cell_footprint : \"fill\";" "    is_filler_cell : true;"
        }
        lappend lines "    cell_leakage_power : 0;" "    dont_touch : true;" "    dont_use : true;" "  \}"
        return $lines
    }
    if {[dict exists $data netlist]} {
        lappend lines "    /* netlist [dict get $data netlist] */"
    }
    lappend lines "    cell_leakage_power : [number [dict get $data leakage_mean]];"
    foreach {when watts} [dict get $data leakage] {
        lappend lines "    leakage_power () \{" "      when : \"$when\";" "      value : [number $watts];" "    \}"
    }
    dict for {supply type} [dict get $data supplies] {
        lappend lines "    pg_pin ($supply) \{" "      pg_type : primary_$type;" \
            "      voltage_name : [expr {$type eq "power" ? "VDD" : "VSS"}];" "    \}"
    }
    dict for {pin capacitance} [dict get $data inputs] {
        lassign $capacitance rise fall
        lappend lines "    pin ($pin) \{" "      direction : input;" {*}[Related $data "      "]
        lappend lines "      capacitance : [number [expr {($rise + $fall) / 2.0}]];"
        lappend lines "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];"
        lappend lines "      max_transition : [number [lindex $slews end]];" "    \}"
    }
    dict for {pin output} [dict get $data outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;" {*}[Related $data "      "]
        lappend lines "      function : \"[dict get $output function]\";"
        set loads [dict get $output loads]
        set edge_loads [dict create rise $loads fall $loads]
        set largest [lindex $loads end]
        if {[dict exists $output three_state]} {
            set capacitance [expr {[dict exists $output capacitance] ? [dict get $output capacitance] : ""}]
            if {[llength $capacitance] != 2 || ![string is double -strict [lindex $capacitance 0]]
                    || ![string is double -strict [lindex $capacitance 1]]} {
                error "$cell: the three-state output $pin has no rise and fall capacitance to add to its loads"
            }
            lassign $capacitance rise fall
            lappend lines "      three_state : \"[dict get $output three_state]\";"
            lappend lines "      capacitance : [number [expr {($rise + $fall) / 2.0}]];"
            lappend lines "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];"

            # OpenSTA adds the output's own capacitance to the net it drives, and the simulated cell
            # already holds it, so these tables are indexed by the load plus that capacitance.
            dict set edge_loads rise [lmap load $loads {expr {$load + $rise}}]
            dict set edge_loads fall [lmap load $loads {expr {$load + $fall}}]

            # OpenSTA checks max_capacitance against the same sum, so the limit ends where the
            # shorter of the rise and fall indices ends.
            set largest [expr {$largest + min($rise, $fall)}]
        }
        if {[dict get $output arcs] ne {}} {
            lappend lines "      max_capacitance : [number $largest];"
        }
        foreach arc [dict get $output arcs] {
            lappend lines "      timing () \{" {*}[Condition $arc "        "]
            lappend lines "        timing_sense : [dict get $arc sense];" "        timing_type : [dict get $arc type];"
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $arc tables $kind]} {
                    lappend lines {*}[table "        " $kind delay_template_7x7 $slews \
                        [dict get $edge_loads [Edge $kind]] [dict get $arc tables $kind]]
                }
            }
            lappend lines "      \}"
        }
        foreach power [dict get $output powers] {
            lappend lines "      internal_power () \{" {*}[Condition $power "        "]
            foreach kind {rise_power fall_power} {
                if {[dict exists $power tables $kind]} {
                    lappend lines {*}[table "        " $kind energy_template_7x7 $slews \
                        [dict get $edge_loads [Edge $kind]] [dict get $power tables $kind]]
                }
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# edge of the output that a table describes
proc char::liberty::Edge {kind} {
    return [expr {[string match *rise* $kind] ? "rise" : "fall"}]
}

# related_pin, when and sdf_cond
proc char::liberty::Condition {arc indent} {
    set lines [list "${indent}related_pin : \"[dict get $arc related]\";"]
    foreach key {when sdf_cond} {
        if {[dict exists $arc $key]} {
            lappend lines "$indent$key : \"[dict get $arc $key]\";"
        }
    }
    return $lines
}

proc char::liberty::Related {data indent} {
    set lines {}
    dict for {supply type} [dict get $data supplies] {
        lappend lines "${indent}related_${type}_pin : $supply;"
    }
    return $lines
}

# Returns a tree of groups {kind name attributes groups}, where attributes is a list of key and
# value pairs in file order (values are lists of words).
proc char::liberty::read {path} {
    return [parse [common::read_file $path "Liberty file"] $path]
}

# tree of a whole library, with any fault named as garbled Liberty
proc char::liberty::library {path} {
    set text [common::read_file $path "Liberty file"]
    if {[catch {parse $text $path} tree]} {
        error "garbled Liberty in $path: $tree"
    }
    if {[lindex $tree 0] ne "library"} {
        error "garbled Liberty in $path: it holds no library group"
    }
    return $tree
}

# the same for text read from path, which the errors name
proc char::liberty::parse {text path} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    if {[regexp -all {"} $text] % 2} {
        error "$path has a quote that is not closed"
    }
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set position 0
    lassign [Groups $tokens position] groups attributes closed
    if {$closed} {
        error "$path has a \} that closes no group"
    }
    if {[llength $groups] != 1} {
        error "$path holds [llength $groups] top-level groups"
    }
    return [lindex $groups 0]
}

proc char::liberty::Groups {tokens position_name} {
    upvar 1 $position_name position
    set groups {}
    set attributes {}
    set closed 0
    while {$position < [llength $tokens]} {
        set word [lindex $tokens $position]
        if {$word eq "\}"} {
            incr position
            set closed 1
            break
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [string trim [lindex $tokens [expr {$position + 2}]] \"]
            lappend attributes $word [list $value]
            incr position 3
            if {[lindex $tokens $position] eq ";"} { incr position }
            continue
        }
        if {$next ne "("} {
            error "cannot read Liberty near \"$word $next\""
        }
        set arguments {}
        incr position 2
        while {[lindex $tokens $position] ne ")"} {
            set token [lindex $tokens $position]
            if {$token ne ","} {
                lappend arguments [string trim $token \"]
            }
            incr position
            if {$position >= [llength $tokens]} {
                error "unbalanced parentheses in Liberty"
            }
        }
        incr position
        if {[lindex $tokens $position] eq "\{"} {
            incr position
            lassign [Groups $tokens position] inner inner_attributes inner_closed
            if {!$inner_closed} {
                error "Liberty group $word ([lindex $arguments 0]) is cut short"
            }
            lappend groups [list $word [lindex $arguments 0] $inner_attributes $inner]
        } else {
            lappend attributes $word $arguments
            if {[lindex $tokens $position] eq ";"} { incr position }
        }
    }
    return [list $groups $attributes $closed]
}

proc char::liberty::attribute {group key} {
    foreach {name value} [lindex $group 2] {
        if {$name eq $key} {
            return $value
        }
    }
    return {}
}

proc char::liberty::children {group kind} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

proc char::liberty::child {group kind name} {
    foreach child [children $group $kind] {
        if {[lindex $child 1] eq $name} {
            return $child
        }
    }
    error "no $kind ($name) in [lindex $group 0] ([lindex $group 1])"
}

# numbers of values or index_1 as one flat list
proc char::liberty::numbers {group key} {
    set words {}
    foreach text [attribute $group $key] {
        lappend words {*}[split [string map {, " "} $text]]
    }
    return [lmap word $words {if {$word eq ""} continue; set word}]
}
