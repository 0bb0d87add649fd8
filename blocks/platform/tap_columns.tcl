# Tap column centres, in database units

# Longest stretch of row, in um, that one tap column may serve: the strap's via
# stack carries the current of that stretch in the two rows beside a rail, and
# the rail carries half of it on each side of the stack.
proc camux::column_reach {current} {
    if {![string is double -strict $current] || $current <= 0} {
        error "tap_columns: the row current budget must be a positive number of uA/um, not '$current'"
    }
    set per_um [expr {$current / 1000.0}]
    return [expr {min($camux::cut_current / (2 * $per_um), $camux::rail_current / $per_um)}]
}

# The columns are evenly spaced on the site grid. Each point of the row lies
# within half the tap pitch of a column, and no column serves more row than
# the current budget (uA per um of row, on each supply) allows. The count
# grows until both hold after snapping to the grid.
proc camux::tap_columns {start end current} {
    set site [ord::microns_to_dbu $camux::site_width]
    set reach [expr {[ord::microns_to_dbu $camux::tap_pitch] / 2}]
    set served [ord::microns_to_dbu [column_reach $current]]
    set width [expr {$end - $start}]
    set sites [expr {$width / $site}]
    if {$sites * $site != $width || $sites < 2} {
        error "tap_columns: a row of [ord::dbu_to_microns $width] um is not a whole number of sites"
    }
    set count [expr {max(1, int(ceil(double($width) / (2 * $reach))))}]
    while {$count <= $sites / 2} {
        set pitch [expr {($sites / $count) * $site}]
        set first [expr {$start + (($width - ($count - 1) * $pitch) / 2 / $site) * $site}]
        set last [expr {$first + ($count - 1) * $pitch}]
        if {$count == 1} {
            set longest $width
        } else {
            set longest [expr {max($pitch, $first - $start + $pitch / 2, $end - $last + $pitch / 2)}]
        }
        if {$first - $start <= $reach && $end - $last <= $reach && $pitch <= 2 * $reach
                && $longest <= $served} {
            set columns {}
            for {set k 0} {$k < $count} {incr k} {
                lappend columns [expr {$first + $k * $pitch}]
            }
            return $columns
        }
        incr count
    }
    error "tap_columns: no tap columns cover a row of [ord::dbu_to_microns $width] um"
}

# Free stretches of a row beside its taps, from the row's ends and between
# columns, in database units
proc camux::tap_runs {start end columns tap} {
    set runs {}
    set from $start
    foreach centre $columns {
        lappend runs [expr {$centre - $tap / 2 - $from}]
        set from [expr {$centre - $tap / 2 + $tap}]
    }
    lappend runs [expr {$end - $from}]
    return $runs
}

# The widest cell of the design must fit in one of those stretches, or the
# placer has nowhere to put it.
proc camux::check_runs {start end columns tap cell width} {
    set site [ord::microns_to_dbu $camux::site_width]
    set longest [tcl::mathfunc::max {*}[tap_runs $start $end $columns $tap]]
    if {$width > $longest} {
        error "tap_columns: $cell ([expr {$width / $site}] sites) fits in no run between the tap columns\
            of a row of [expr {($end - $start) / $site}] sites, whose longest run is [expr {$longest / $site}] sites"
    }
}
