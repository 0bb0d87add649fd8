# Cell facts: the cell list, LEF size, netlist ports, corners

namespace eval char::cells {}

# The list is a Tcl file that sets "library", so it is read in an interpreter of its own.
proc char::cells::library {path} {
    set text [text $path "cell list"]
    set reader [interp create]
    try {
        $reader eval $text
        return [$reader eval {set library}]
    } finally {
        interp delete $reader
    }
}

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

# The trailing number of the name: camux_inv_4 drives four times camux_inv_1.
proc char::cells::drive {name} {
    if {![regexp {_(\d+)$} $name -> strength] || $strength == 0} {
        error "$name does not end in its drive strength"
    }
    return [scan $strength %d]
}

proc char::cells::area {lef name} {
    set text [text $lef "LEF for $name"]
    set pattern "MACRO\\s+$name\\s.*?\\sSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;"
    if {![regexp $pattern $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$lef has no SIZE for MACRO $name"
    }
    return [expr {$width * $height}]
}

# ports of the .subckt, in order, with continuation lines joined
proc char::cells::ports {netlist name} {
    set text [text $netlist "netlist for $name"]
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

# Whole text of a file, or an error that names what was missing
proc char::cells::text {path what} {
    if {![file readable $path]} {
        error "no $what: $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The [[KIND]] tables of a TOML file, each a dict. Only flat key = value lines are read.
proc char::cells::tables {toml kind} {
    set tables {}
    set inside 0
    foreach line [split [text $toml "limits file"] \n] {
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

# camux_tt_1p20V_25C: process, supply with p for the point, temperature with m for minus
proc char::cells::library_name {corner} {
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set degrees [string map {- m} [format %g [dict get $corner temp]]]
    return "camux_[dict get $corner name]_${volts}V_${degrees}C"
}
