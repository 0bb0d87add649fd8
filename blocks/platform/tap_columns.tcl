# Tap column centres, in database units

# The columns are evenly spaced on the site grid, at most the tap pitch apart,
# and the first and last lie within half the tap pitch of the row ends. The
# count grows until the ends are covered after snapping to the grid.
proc camux::tap_columns {start end} {
    set site [ord::microns_to_dbu $camux::site_width]
    set reach [expr {[ord::microns_to_dbu $camux::tap_pitch] / 2}]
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
        if {$first - $start <= $reach && $end - $last <= $reach && $pitch <= 2 * $reach} {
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
