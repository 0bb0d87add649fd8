# Schematic reader: one .subckt of sg13_lv_nmos and sg13_lv_pmos devices

namespace eval netlist {
    variable models {sg13_lv_nmos n sg13_lv_pmos p}
}

# Value with a SPICE suffix, returned in um for lengths
proc netlist::length {text where} {
    set scale {u 1.0 n 1e-3 m 1e3 p 1e-6}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([unmp]?)$} $text -> number suffix]} {
        error "$where: cannot read length '$text'"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        # a bare number is in metres
        return [expr {$number * 1e6}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# Returns a dict: name, ports, devices (list of dicts), classes (net -> class)
proc netlist::read {file} {
    variable models
    set text [common::read_file $file netlist]

    # join continuation lines
    regsub -all {\n\+} $text { } text

    set cell ""
    set ports {}
    set devices {}
    set classes {}
    set ended 0
    set number 0
    set lines {}
    foreach line [split $text \n] {
        incr number
        set where "[file tail $file]:$number"
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^\*\s*camux:\s*(\S+)\s+(\S+)\s*$} $line -> class net]} {
            dict set classes $net $class
            continue
        }
        if {[string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$cell ne ""} {
                error "$where: a second .subckt; one cell per file"
            }
            if {[llength $words] < 2} {
                error "$where: .subckt without a name"
            }
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$keyword eq ".ends"} {
            set ended 1
            continue
        }
        if {$cell eq "" || $ended} {
            error "$where: line outside the .subckt: $line"
        }
        if {![string match -nocase {[xm]*} $keyword]} {
            error "$where: only transistors are drawn, not '$line'"
        }
        # name drain gate source bulk model params
        if {[llength $words] < 6 || [string match *=* [join [lrange $words 0 5]]]} {
            error "$where: a transistor needs drain, gate, source, bulk and a model: $line"
        }
        lassign $words name drain gate source bulk model
        if {![dict exists $models $model]} {
            error "$where: unknown device model '$model' (known: [dict keys $models])"
        }
        set device [dict create name $name drain $drain gate $gate source $source \
            bulk $bulk type [dict get $models $model] model $model ng 1]
        foreach parameter [lrange $words 6 end] {
            if {![regexp {^([a-zA-Z]+)=(\S+)$} $parameter -> key value]} {
                error "$where: cannot read parameter '$parameter'"
            }
            set key [string tolower $key]
            switch -- $key {
                w - l { dict set device $key [length $value $where] }
                ng - m {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "$where: $key must be a whole number, not '$value'"
                    }
                    dict set device $key $value
                }
                default { }
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "$where: device $name has no $key"
            }
        }
        if {[dict exists $device m] && [dict get $device m] != 1} {
            error "$where: device $name has m != 1; draw it with ng instead"
        }
        if {[dict exists $lines $name]} {
            error "$where: device $name is named twice, first on line [dict get $lines $name]"
        }
        dict set lines $name $number
        if {$drain eq $source} {
            error "$where: device $name has its drain and source both on $drain"
        }
        lappend devices $device
    }
    if {$cell eq ""} {
        error "[file tail $file]: no .subckt found"
    }
    if {!$ended} {
        error "[file tail $file]: .subckt $cell has no .ends"
    }
    foreach port {VDD VSS} {
        if {$port ni $ports} {
            error "[file tail $file]: $cell has no $port port"
        }
    }
    foreach device $devices {
        set expected [expr {[dict get $device type] eq "n" ? "VSS" : "VDD"}]
        if {[dict get $device bulk] ne $expected} {
            error "[file tail $file]: [dict get $device name] has its bulk on [dict get $device bulk], not $expected"
        }
    }
    return [dict create name $cell ports $ports devices $devices classes $classes]
}

# Every device within the kit's range (rules::device_range): its width a
# finger, its length and its finger count. A size written without its unit is
# read in metres and lands far outside, so this runs before anything is folded.
proc netlist::check_devices {cell devices range} {
    foreach device $devices {
        set name [dict get $device name]
        set limits [dict get $range [dict get $device type]]
        set ng [dict get $device ng]
        set finger [expr {[dict get $device w] / $ng}]
        set wmin [dict get $limits wmin]
        set wmax [dict get $limits wmax]
        if {$finger < $wmin - 1e-9 || $finger > $wmax + 1e-9} {
            error "$cell: $name has w = [Um [dict get $device w]] um over $ng finger[expr {$ng > 1 ? "s" : ""}],\
                outside the kit's [Um $wmin] to [Um $wmax] um a finger (a size without a unit is in metres)"
        }
        set l [dict get $device l]
        set lmin [dict get $limits lmin]
        set lmax [dict get $limits lmax]
        if {$l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
            error "$cell: $name has l = [Um $l] um, outside the kit's [Um $lmin] to [Um $lmax] um\
                (a size without a unit is in metres)"
        }
        if {$ng > [dict get $limits ngmax]} {
            error "$cell: $name has ng = $ng, more than the kit's [dict get $limits ngmax]"
        }
    }
}

proc netlist::Um {value} {
    return [format %.6g $value]
}

# The .subckt line must name exactly the cell list's pins, in the same order:
# inputs, outputs and three-state outputs, then VDD and VSS.
proc netlist::check_ports {cell ports entry} {
    set listed {}
    foreach key {inputs outputs tristate} {
        if {[dict exists $entry $key]} {
            lappend listed {*}[dict get $entry $key]
        }
    }
    lappend listed VDD VSS
    foreach port $ports {
        if {$port ni $listed} {
            error "$cell: pin $port is on the .subckt line but not in the cell list"
        }
    }
    foreach pin $listed {
        if {$pin ni $ports} {
            error "$cell: pin $pin is in the cell list but not on the .subckt line"
        }
    }
    if {[llength $ports] != [llength [lsort -unique $ports]]} {
        error "$cell: a pin appears twice on the .subckt line: $ports"
    }
    if {$ports ne $listed} {
        error "$cell: pin order differs, the .subckt line has $ports and the cell list $listed"
    }
}
