# Cell entries, LEF areas, netlist ports and corners

namespace eval char::cells {}

proc char::cells::entry {library name} {
    if {![dict exists $library $name]} {
        error "$name is not in the cell list"
    }
    set entry [dict get $library $name]
    foreach {key default} {inputs {} outputs {} tristate {} function {} three_state {}} {
        if {![dict exists $entry $key]} {
            dict set entry $key $default
        }
    }
    if {[dict get $entry kind] eq "logic"} {
        foreach output [concat [dict get $entry outputs] [dict get $entry tristate]] {
            if {![dict exists [dict get $entry function] $output]} {
                error "$name has no function for its output $output"
            }
        }
        foreach output [dict get $entry tristate] {
            if {![dict exists [dict get $entry three_state] $output]} {
                error "$name has no three_state for its three-state output $output"
            }
        }
        foreach output [dict keys [dict get $entry three_state]] {
            if {$output ni [dict get $entry tristate]} {
                error "$name has a three_state for $output, which is not among its three-state outputs"
            }
        }
    }
    return $entry
}

# drive from the name, 4 for camux_inv_4
proc char::cells::drive {name} {
    if {![regexp {_(\d+)$} $name -> strength] || $strength == 0} {
        error "$name does not end in its drive strength"
    }
    return [scan $strength %d]
}

proc char::cells::area {lef name} {
    set text [common::read_file $lef "LEF for $name"]
    set pattern "MACRO\\s+$name\\s.*?\\sSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;"
    if {![regexp $pattern $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$lef has no SIZE for MACRO $name"
    }
    return [expr {$width * $height}]
}

# .subckt ports in order
proc char::cells::ports {netlist name} {
    set text [common::read_file $netlist "netlist for $name"]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [string equal -nocase [lindex $words 1] $name]} {
            set found {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend found $word
            }
            return $found
        }
    }
    error "$netlist has no .subckt $name"
}

proc char::cells::supply {port} {
    if {[regexp -nocase {^(VDD|VPWR|VCC)$} $port]} { return power }
    if {[regexp -nocase {^(VSS|VGND|GND)$} $port]} { return ground }
    return ""
}

# [[KIND]] tables of a TOML file as dicts
# Only flat key = value lines are read.
proc char::cells::tables {toml kind} {
    set tables {}
    set inside 0
    foreach line [split [common::read_file $toml "limits file"] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            if {$inside} {
                lappend tables {}
            }
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            set table [lindex $tables end]
            dict set table $key [string trim $value \"]
            lset tables end $table
        }
    }
    return $tables
}

proc char::cells::corners {toml} {
    set corners {}
    foreach table [tables $toml corner] {
        dict set corners [dict get $table name] $table
    }
    return $corners
}

proc char::cells::corner {toml name} {
    set corners [corners $toml]
    if {![dict exists $corners $name]} {
        error "$toml has no corner $name (it has [join [dict keys $corners] {, }])"
    }
    set corner [dict get $corners $name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner $name in $toml has no $key"
        }
    }
    return $corner
}

# library name, such as camux_tt_1p20V_25C (p for the point, m for minus)
proc char::cells::library_name {corner} {
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set degrees [string map {- m} [format %g [dict get $corner temp]]]
    return "camux_[dict get $corner name]_${volts}V_${degrees}C"
}
