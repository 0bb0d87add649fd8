# Folding, pairing and column order

namespace eval place {}

# Split each device wider than its band into equal fingers
proc place::fold {devices n_height p_height} {
    set grid 0.005
    set folded {}
    foreach device $devices {
        set limit [expr {[dict get $device type] eq "n" ? $n_height : $p_height}]
        set width [dict get $device w]
        set fingers [expr {max([dict get $device ng], int(ceil($width / $limit - 1e-9)))}]
        set finger [expr {$width / $fingers}]
        if {abs($finger / $grid - round($finger / $grid)) > 1e-6} {
            error "[dict get $device name]: width $width does not split into $fingers fingers on the 5 nm grid"
        }
        for {set i 0} {$i < $fingers} {incr i} {
            set part $device
            dict set part w $finger
            dict set part finger $i
            dict set part ng 1
            lappend folded $part
        }
    }
    return $folded
}

# Pair each n finger with a p finger on the same gate net. Returns a list
# of columns {n DEVICE-or-{} p DEVICE-or-{}}.
proc place::pair {devices} {
    set n_list {}
    set p_list {}
    foreach device $devices {
        if {[dict get $device type] eq "n"} {
            lappend n_list $device
        } else {
            lappend p_list $device
        }
    }
    set columns {}
    foreach n $n_list {
        set match -1
        for {set i 0} {$i < [llength $p_list]} {incr i} {
            if {[dict get [lindex $p_list $i] gate] eq [dict get $n gate]} {
                set match $i
                break
            }
        }
        if {$match >= 0} {
            lappend columns [dict create n $n p [lindex $p_list $match]]
            set p_list [lreplace $p_list $match $match]
        } else {
            lappend columns [dict create n $n p {}]
        }
    }
    foreach p $p_list {
        lappend columns [dict create n {} p $p]
    }
    return $columns
}

# The nets on the left and right of a device, given its flip
proc place::sides {device flipped} {
    if {$device eq ""} {
        return {{} {}}
    }
    if {$flipped} {
        return [list [dict get $device drain] [dict get $device source]]
    }
    return [list [dict get $device source] [dict get $device drain]]
}

# Number of diffusion breaks for an ordered, oriented column list
proc place::breaks {columns flips} {
    set count 0
    for {set i 1} {$i < [llength $columns]} {incr i} {
        foreach row {n p} {
            set left [lindex [sides [dict get [lindex $columns [expr {$i-1}]] $row] [lindex $flips [expr {$i-1}]]] 1]
            set right [lindex [sides [dict get [lindex $columns $i] $row] [lindex $flips $i]] 0]
            if {$left ne $right || $left eq ""} {
                incr count
            }
        }
    }
    return $count
}

# Order and orient the columns so that neighbours share diffusion in
# both rows (an Euler path of both networks where one exists). Small
# cells are searched exhaustively; the search is bounded by count.
proc place::order {columns} {
    set count [llength $columns]
    if {$count <= 1} {
        return [list $columns [lrepeat $count 0]]
    }
    set best {}
    set best_flips {}
    set best_cost 1e9
    set budget 200000
    foreach permutation [Permutations [Range $count] budget] {
        set ordered {}
        foreach index $permutation {
            lappend ordered [lindex $columns $index]
        }
        for {set mask 0} {$mask < (1 << $count)} {incr mask} {
            set flips {}
            for {set bit 0} {$bit < $count} {incr bit} {
                lappend flips [expr {($mask >> $bit) & 1}]
            }
            set cost [breaks $ordered $flips]
            if {$cost < $best_cost} {
                set best_cost $cost
                set best $ordered
                set best_flips $flips
            }
        }
    }
    if {$best eq ""} {
        error "column order search ran out of its budget for $count columns"
    }
    return [list $best $best_flips]
}

proc place::Range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

proc place::Permutations {items budgetName} {
    upvar $budgetName budget
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [Permutations $rest budget] {
            if {[incr budget -1] < 0} {
                error "column order search ran out of its budget"
            }
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}
