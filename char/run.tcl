# ngspice worker pool and result readers

namespace eval char::run {
    variable ngspice ngspice
    variable spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable waiting {}
    variable running 0
    variable finished {}
    variable failed 0
}

proc char::run::workers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# A job is a dict of name, folder and deck. The folder is emptied first so that no result of
# an earlier run can be read as this run's.
proc char::run::prepare {job} {
    variable spiceinit
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    set kit [common::read_file $spiceinit "ngspice settings of the kit"]
    common::write_file [file join $folder .spiceinit] "$kit\nset num_threads=1\n"
    common::write_file [file join $folder deck.sp] [dict get $job deck]
}

# Runs every job, at most workers at a time, and returns a dict of folder and status, "ok" or
# why ngspice failed. No job is started after a failure.
proc char::run::pool {jobs workers} {
    variable waiting $jobs
    variable running 0
    variable finished {}
    variable failed 0
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    foreach job $jobs {
        prepare $job
    }
    Next $workers
    while {$running > 0} {
        vwait [namespace current]::running
    }
    return $finished
}

proc char::run::Next {workers} {
    variable waiting
    variable running
    variable failed
    variable ngspice
    while {$running < $workers && [llength $waiting] > 0 && !$failed} {
        set job [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set here [pwd]
        cd [dict get $job folder]
        set channel [open |[list $ngspice -b deck.sp 2>@1] r]
        set log [open ngspice.log w]
        cd $here
        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::Done $channel $log [dict get $job folder] $workers]
        incr running
    }
}

proc char::run::Done {channel log folder workers} {
    variable running
    variable finished
    variable failed
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status "ngspice exited with an error ($message)"
        set failed 1
    } else {
        set status ok
    }
    dict set finished $folder $status
    incr running -1
    Next $workers
}

# log lines that void the results
proc char::run::log_faults {log} {
    if {![file exists $log]} {
        return [list error "ngspice left no log at $log"]
    }
    set lines [split [common::read_file $log "ngspice log"] \n]
    set measures {}
    set errors {}
    foreach line $lines {
        if {[regexp {failed!\s*$} $line] || [regexp -nocase {^\s*Error: measure\s} $line]} {
            lappend measures [string trim $line]
        }
    }
    foreach line $lines {
        set line [string trim $line]
        if {$line in $measures} continue
        # A failed measure leaves its variable undefined, so the echo after it reports no such variable.
        if {[llength $measures] && [regexp {^Error: &\w+: no such variable} $line]} continue
        if {[regexp -nocase {^(error|fatal)\b|error:|aborted|Timestep too small|no such command|not a valid .* line|Undefined parameter|Unable to open|Cannot alter|could not find|unknown subckt|singular matrix|doAnalyses|no such vector|no such variable} $line]} {
            lappend errors $line
        }
    }
    if {[llength $errors]} {
        return [list error "ngspice error in $log: [lindex $errors 0]"]
    }
    if {[llength $measures]} {
        return [list measure "a measurement failed in $log: [lindex $measures 0]"]
    }
    return {}
}

# Every line must be the keyword and count numbers. Returns the numbers of each line.
proc char::run::read_lines {path keyword count} {
    set text [common::read_file $path results]
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set found {}
    foreach line [split [string trimright $text \n] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $keyword || [llength $words] != 1 + $count} {
            error "unparsed result line in $path: \"$line\""
        }
        foreach word [lrange $words 1 end] {
            if {![regexp "^$number\$" $word]} {
                error "unparsed result line in $path: \"$line\""
            }
        }
        lappend found [lrange $words 1 end]
    }
    return $found
}

# "point I J value ..." lines of a table run, each point exactly once
proc char::run::read_points {path rows columns names} {
    set points {}
    foreach words [read_lines $path point [expr {2 + [llength $names]}]] {
        set row [scan [lindex $words 0] %d]
        set column [scan [lindex $words 1] %d]
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            error "result line in $path is off the table: \"point [join $words]\""
        }
        if {[dict exists $points "$row $column"]} {
            error "point $row $column comes twice in $path"
        }
        set values {}
        foreach name $names word [lrange $words 2 end] {
            dict set values $name [expr {double($word)}]
        }
        dict set points "$row $column" $values
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $points "$row $column"]} {
                error "point $row $column is missing from $path"
            }
        }
    }
    return $points
}

# "state K value ..." lines of a leakage or capacitance run, each state exactly once
proc char::run::read_states {path count names} {
    set states {}
    foreach words [read_lines $path state [expr {1 + [llength $names]}]] {
        set state [scan [lindex $words 0] %d]
        if {$state < 0 || $state >= $count || [dict exists $states $state]} {
            error "result line in $path names a state twice or out of range: \"state [join $words]\""
        }
        set values {}
        foreach name $names word [lrange $words 1 end] {
            dict set values $name [expr {double($word)}]
        }
        dict set states $state $values
    }
    for {set state 0} {$state < $count} {incr state} {
        if {![dict exists $states $state]} {
            error "state $state is missing from $path"
        }
    }
    return $states
}
