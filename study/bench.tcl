# Our benches run outside signoff, for the sizing study and the second measurements.
# signoff supplies models, temperature, seed and cells to a bench; here we write them in ourselves.

source [file join [file dirname [file normalize [info script]]] .. common common.tcl]
source [file join [file dirname [file normalize [info script]]] .. char cells.tcl]
source [file join [file dirname [file normalize [info script]]] .. char run.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff camux.limits.toml]
}

proc bench::models {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

proc bench::corner {name} {
    variable limits
    return [char::cells::corner $limits $name]
}

# A deck for one corner. With a seed the mismatch section is loaded and the seed fixed, as signoff
# does for a sample. Lines that signoff would supply are dropped from the bench.
proc bench::deck {path corner netlists {seed ""}} {
    set text [common::read_file $path bench]
    set lines [split $text \n]
    set out [list [lindex $lines 0]]
    set section mos_[dict get $corner process]
    if {$seed ne ""} {
        append section _mismatch
    }
    lappend out ".lib \"[models]/cornerMOSlv.lib\" $section"
    lappend out ".temp [dict get $corner temp]"
    lappend out ".param vdd = [dict get $corner vdd]"
    if {$seed ne ""} {
        lappend out ".option seed=$seed"
    }
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "bench: no netlist: $netlist cannot be read"
        }
        lappend out ".include \"[file normalize $netlist]\""
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(lib|include|inc|temp)\b} $line]} continue
        lappend out $line
    }
    return [join $out \n]
}

# Runs decks, at most workers at a time; each job is a dict of name, folder and deck. Returns the
# measures of each job by name, and fails on the first run that ngspice could not finish.
proc bench::run {jobs workers} {
    set finished [char::run::pool $jobs $workers]
    set results {}
    foreach job $jobs {
        set folder [dict get $job folder]
        if {![dict exists $finished $folder]} {
            error "bench: [dict get $job name] was not run, after an earlier run failed"
        }
        if {[dict get $finished $folder] ne "ok"} {
            error "bench: [dict get $job name]: [dict get $finished $folder]; see $folder/ngspice.log"
        }
        dict set results [dict get $job name] [measures [file join $folder ngspice.log]]
    }
    return $results
}

# name = number lines of a log
proc bench::measures {path} {
    set values {}
    foreach line [split [common::read_file $path "ngspice log"] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Rows of a wrdata file of vectors: time first, then each vector's value. ngspice writes a time
# column before every vector, so a line holds twice as many numbers.
proc bench::wrdata {path vectors} {
    set rows {}
    foreach line [split [string trim [common::read_file $path wrdata]] \n] {
        set numbers [regexp -all -inline {\S+} $line]
        set row [list [lindex $numbers 0]]
        foreach {time value} $numbers {
            lappend row $value
        }
        if {[llength $numbers] != 2 * $vectors
                || [lsearch -exact [lmap number $numbers {string is double -strict $number}] 0] >= 0} {
            error "bench: unparsed line in $path: \"$line\""
        }
        lappend rows $row
    }
    return $rows
}

# Time of the first rise or fall of one column through level after a time, linear between rows
proc bench::crossing {rows column level edge {after -1}} {
    set last {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$last ne "" && $time > $after} {
            lassign $last before was
            if {($edge eq "rise" && $was < $level && $value >= $level) ||
                    ($edge eq "fall" && $was > $level && $value <= $level)} {
                return [expr {$before + ($level - $was) * ($time - $before) / ($value - $was)}]
            }
        }
        set last [list $time $value]
    }
    error "bench: column $column never crosses $level on a $edge after $after"
}
