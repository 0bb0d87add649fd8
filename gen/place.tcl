# Folding, diffusion chains and column alignment

namespace eval place {
    # Work bound of the order search, counted in edge choices and alignment cells
    variable budget 200000
    variable steps 0
}

# Split each device wider than its limit into fingers on the 5 nm grid, as
# equal as the grid allows; the first ones take the odd 5 nm steps
proc place::fold {devices n_limit p_limit} {
    set grid 5
    set folded {}
    foreach device $devices {
        set limit [expr {[dict get $device type] eq "n" ? $n_limit : $p_limit}]
        set width [expr {int(round([dict get $device w] * 1000))}]
        if {$width % $grid} {
            error "[dict get $device name]: width [dict get $device w] is off the 5 nm grid"
        }
        set fingers [expr {max([dict get $device ng], int(ceil($width / ($limit * 1000.0) - 1e-9)))}]
        set steps [expr {$width / $grid}]
        set base [expr {$steps / $fingers}]
        set odd [expr {$steps % $fingers}]
        for {set i 0} {$i < $fingers} {incr i} {
            set part $device
            dict set part w [expr {($base + ($i < $odd)) * $grid / 1000.0}]
            dict set part finger $i
            dict set part ng 1
            lappend folded $part
        }
    }
    return $folded
}

# The finger heights that leave tracks 3 and 4 free for gate contacts:
# the contact pad keeps Cnt.e from the diffusion on either side of the channel
proc place::fold_limits {} {
    lassign [template::n_band] n_bottom n_top
    lassign [template::p_band] p_bottom p_top
    set tracks [template::m1_tracks]
    set half [expr {[rules::get Cnt.a] / 2.0}]
    set n_top [expr {min($n_top, [lindex $tracks 2] - $half - [rules::get Cnt.e])}]
    set p_bottom [expr {max($p_bottom, [lindex $tracks 3] + $half + [rules::get Cnt.e])}]
    return [list [template::snap [expr {$n_top - $n_bottom}] -1] [template::snap [expr {$p_top - $p_bottom}] -1]]
}

proc place::Step {{count 1}} {
    variable budget
    variable steps
    incr steps $count
    return [expr {$steps <= $budget}]
}

# Trails that cover a band's fingers, each a list of {finger flip}. The walk
# follows Fleury's rule (no bridge while another edge is left) from a start
# node chosen by the rule. Among the edges it may take, it prefers the gate
# that comes first in target (the other band's gate order), then the finger
# order.
proc place::trails {fingers rule {target {}}} {
    set left [lsort -integer [Range [llength $fingers]]]
    if {$rule eq "reverse"} {
        set left [lreverse $left]
    }
    set wanted $target
    set result {}
    while {[llength $left]} {
        set start [StartNode $fingers $left $rule]
        set trail {}
        set node $start
        while 1 {
            set choices {}
            foreach index $left {
                set finger [lindex $fingers $index]
                if {[dict get $finger source] eq $node || [dict get $finger drain] eq $node} {
                    lappend choices $index
                }
            }
            if {![llength $choices]} break
            if {[llength $wanted]} {
                set choices [lsort -command [list apply {{fingers wanted a b} {
                    set ra [lsearch -exact $wanted [dict get [lindex $fingers $a] gate]]
                    set rb [lsearch -exact $wanted [dict get [lindex $fingers $b] gate]]
                    if {$ra < 0} { set ra 1000000 }
                    if {$rb < 0} { set rb 1000000 }
                    expr {$ra - $rb}
                }} $fingers $wanted] $choices]
            }
            set chosen [lindex $choices 0]
            if {[llength $choices] > 1} {
                foreach index $choices {
                    Step
                    if {![Bridge $fingers $left $index $node]} {
                        set chosen $index
                        break
                    }
                }
            }
            set finger [lindex $fingers $chosen]
            set flip [expr {[dict get $finger source] ne $node}]
            lappend trail [list $finger $flip]
            set at [lsearch -exact $wanted [dict get $finger gate]]
            if {$at >= 0} {
                set wanted [lreplace $wanted $at $at]
            }
            set node [expr {$flip ? [dict get $finger source] : [dict get $finger drain]}]
            set left [lsearch -all -inline -not -exact $left $chosen]
        }
        lappend result $trail
    }
    return $result
}

proc place::Degrees {fingers left} {
    set degree {}
    foreach index $left {
        set finger [lindex $fingers $index]
        dict incr degree [dict get $finger source]
        dict incr degree [dict get $finger drain]
    }
    return $degree
}

# An odd node first, a supply next, else the first finger's source
proc place::StartNode {fingers left rule} {
    set degree [Degrees $fingers $left]
    set order {}
    foreach index $left {
        set finger [lindex $fingers $index]
        foreach net [list [dict get $finger source] [dict get $finger drain]] {
            if {$net ni $order} {
                lappend order $net
            }
        }
    }
    foreach net $order {
        if {[dict get $degree $net] % 2} {
            return $net
        }
    }
    if {$rule ne "inner"} {
        foreach net $order {
            if {$net in {VDD VSS}} {
                return $net
            }
        }
    }
    return [lindex $order 0]
}

# True when taking the edge from node cuts the rest of the band in two
proc place::Bridge {fingers left index node} {
    set rest [lsearch -all -inline -not -exact $left $index]
    if {![llength $rest]} {
        return 0
    }
    set finger [lindex $fingers $index]
    set other [expr {[dict get $finger source] eq $node ? [dict get $finger drain] : [dict get $finger source]}]
    set touching 0
    foreach i $rest {
        set f [lindex $fingers $i]
        if {$node in [list [dict get $f source] [dict get $f drain]]} {
            set touching 1
        }
    }
    if {!$touching} {
        return 0
    }
    set reached [list $other]
    set grown 1
    while {$grown} {
        set grown 0
        foreach i $rest {
            set f [lindex $fingers $i]
            set a [dict get $f source]
            set b [dict get $f drain]
            if {($a in $reached) != ($b in $reached)} {
                lappend reached [expr {$a in $reached ? $b : $a}]
                set grown 1
            }
        }
    }
    return [expr {$node ni $reached}]
}

proc place::Reverse {trail} {
    return [lreverse [lmap item $trail {list [lindex $item 0] [expr {![lindex $item 1]}]}]]
}

# Every order and direction of a band's trails, as flat sequences with the
# trail boundaries kept, while the budget lasts
proc place::sequences {trails} {
    set found {}
    foreach order [Permutations [Range [llength $trails]]] {
        set count [llength $order]
        for {set mask 0} {$mask < (1 << $count)} {incr mask} {
            if {![Step]} {
                return $found
            }
            set sequence {}
            for {set at 0} {$at < $count} {incr at} {
                set trail [lindex $trails [lindex $order $at]]
                if {($mask >> $at) & 1} {
                    set trail [Reverse $trail]
                }
                lappend sequence {*}$trail
            }
            lappend found $sequence
        }
    }
    return $found
}

# An n and a p finger can share a column: one gate net, one channel length
proc place::Same {n p} {
    return [expr {[dict get $n gate] eq [dict get $p gate] && abs([dict get $n l] - [dict get $p l]) < 1e-6}]
}

# Aligns the n and p sequences into columns, matching equal gate nets, by
# the least number of columns. Ties prefer a match, then an n column.
proc place::align {n_seq p_seq} {
    set a [llength $n_seq]
    set b [llength $p_seq]
    Step [expr {($a + 1) * ($b + 1)}]
    for {set i 0} {$i <= $a} {incr i} {
        set cost($i,0) $i
    }
    for {set j 0} {$j <= $b} {incr j} {
        set cost(0,$j) $j
    }
    for {set i 1} {$i <= $a} {incr i} {
        for {set j 1} {$j <= $b} {incr j} {
            set best [expr {min($cost([expr {$i-1}],$j), $cost($i,[expr {$j-1}])) + 1}]
            if {[Same [lindex $n_seq $i-1 0] [lindex $p_seq $j-1 0]]} {
                set best [expr {min($best, $cost([expr {$i-1}],[expr {$j-1}]) + 1)}]
            }
            set cost($i,$j) $best
        }
    }
    set columns {}
    set i $a
    set j $b
    while {$i > 0 || $j > 0} {
        if {$i > 0 && $j > 0 && [Same [lindex $n_seq $i-1 0] [lindex $p_seq $j-1 0]]
                && $cost($i,$j) == $cost([expr {$i-1}],[expr {$j-1}]) + 1} {
            lappend columns [dict create n [lindex $n_seq $i-1] p [lindex $p_seq $j-1]]
            incr i -1
            incr j -1
        } elseif {$i > 0 && $cost($i,$j) == $cost([expr {$i-1}],$j) + 1} {
            lappend columns [dict create n [lindex $n_seq $i-1] p {}]
            incr i -1
        } else {
            lappend columns [dict create n {} p [lindex $p_seq $j-1]]
            incr j -1
        }
    }
    return [lreverse $columns]
}

# Candidate placements, best first, at most keep of them: columns with each
# band's fingers and flips. widthCommand scores a placement, lower better.
proc place::order {fingers widthCommand {keep 1}} {
    variable steps 0
    variable budget
    set bands {n {} p {}}
    foreach finger $fingers {
        dict lappend bands [dict get $finger type] $finger
    }
    # each band on its own, then each band led by the other's gate order
    set options {}
    foreach band {n p} {
        set seen {}
        set list {}
        foreach rule {forward reverse inner} {
            set trails [trails [dict get $bands $band] $rule]
            if {$trails in $seen} continue
            lappend seen $trails
            lappend list {*}[sequences $trails]
        }
        dict set options $band $list
    }
    set pairs {}
    foreach band {n p} other {p n} {
        foreach leader [dict get $options $band] {
            if {$steps > $budget} break
            set gates [lmap item $leader {dict get [lindex $item 0] gate}]
            foreach rule {forward inner} {
                foreach target [list $gates [lreverse $gates]] {
                    foreach follower [sequences [trails [dict get $bands $other] $rule $target]] {
                        lappend pairs [expr {$band eq "n" ? [list $leader $follower] : [list $follower $leader]}]
                    }
                }
            }
        }
    }
    foreach n_seq [expr {[llength [dict get $options n]] ? [dict get $options n] : [list {}]}] {
        foreach p_seq [expr {[llength [dict get $options p]] ? [dict get $options p] : [list {}]}] {
            lappend pairs [list $n_seq $p_seq]
        }
    }
    set scored {}
    set tried {}
    foreach pair $pairs {
        if {$steps > $budget} break
        set columns [align {*}$pair]
        if {[dict exists $tried $columns]} continue
        dict set tried $columns 1
        lappend scored [list [{*}$widthCommand $columns] $columns]
    }
    if {![llength $scored]} {
        error "the order search found no placement within $budget steps"
    }
    return [lrange [lmap item [lsort -real -index 0 $scored] {lindex $item 1}] 0 [expr {$keep - 1}]]
}

proc place::Range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

proc place::Permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        if {![Step]} break
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [Permutations $rest] {
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}

# Left and right nets of a placed finger {finger flip}
proc place::sides {item} {
    if {$item eq ""} {
        return {{} {}}
    }
    lassign $item finger flip
    if {$flip} {
        return [list [dict get $finger drain] [dict get $finger source]]
    }
    return [list [dict get $finger source] [dict get $finger drain]]
}

# Diffusion of one band across the columns. Returns one entry per slot
# (slot s lies left of column s, slot C at the right edge), each a dict:
#   kind  none, start, end, shared, break or pass
#   left, right   the nets on either side (start and end use one)
proc place::band {columns band} {
    set count [llength $columns]
    set slots {}
    set current ""
    for {set c 0} {$c <= $count} {incr c} {
        set item [expr {$c < $count ? [dict get [lindex $columns $c] $band] : ""}]
        lassign [sides $item] left right
        if {$item ne ""} {
            if {$current eq ""} {
                lappend slots [dict create kind start right $left]
            } elseif {$current eq $left} {
                lappend slots [dict create kind shared left $left right $left]
            } else {
                lappend slots [dict create kind break left $current right $left]
            }
            set current $right
            continue
        }
        if {$current eq ""} {
            lappend slots [dict create kind none]
            continue
        }
        # no finger here: pass under the column if the next finger continues the net
        set next ""
        for {set k [expr {$c + 1}]} {$k < $count} {incr k} {
            set later [dict get [lindex $columns $k] $band]
            if {$later ne ""} {
                set next [lindex [sides $later] 0]
                break
            }
        }
        if {$next eq $current} {
            lappend slots [dict create kind pass left $current right $current]
        } else {
            lappend slots [dict create kind end left $current]
            set current ""
        }
    }
    return $slots
}
