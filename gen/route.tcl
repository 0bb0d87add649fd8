# Grid router: Metal1 tracks and columns, Metal2 tracks, Via1 and gate contacts
#
# Nodes sit at (x, track). Kinds: m1, m2, via (Metal1 to Metal2 at a Metal2
# track) and gate (a poly contact under an m1 node). Two nets may not use
# nodes closer than their shapes and spacing allow; each node lists the
# nodes it conflicts with. Nets are routed by negotiated congestion: every
# net is routed alone, nodes that two nets want get dearer, and the round
# is repeated until no node is shared or the round limit is reached.

namespace eval route {
    variable rounds 30
}

# Builds the grid. xs: dict of x (nm) to its kinds (m2 where a Metal2 track
# lies, gate where a column can take a gate contact on the channel tracks).
# tracks: y of each Metal1 track (nm). radius: half extents (nm) of the
# Metal1 of a wire, a via pad and a gate contact pad. Node ids are small
# integers; the grid is kept in the arrays of the namespace.
proc route::grid {xs tracks channel radius spacing m2_spacing} {
    variable node
    variable adjacent
    variable conflicts
    variable at
    array unset node
    array unset adjacent
    array unset conflicts
    array unset at
    set id 0
    set xlist [lsort -integer [dict keys $xs]]
    set track_count [llength $tracks]
    foreach x $xlist {
        set kinds [dict get $xs $x]
        for {set t 0} {$t < $track_count} {incr t} {
            set y [lindex $tracks $t]
            set wire [dict get $radius wire]
            if {"strip" in $kinds} {
                set wire [dict get $radius strip]
            }
            set node($id) [list m1 $x $t $y $wire]
            set at(m1,$x,$t) $id
            incr id
            if {"m2" in $kinds || "strip" in $kinds} {
                set node($id) [list via $x $t $y [dict get $radius via]]
                set at(via,$x,$t) $id
                incr id
                set node($id) [list m2 $x $t $y 0]
                set at(m2,$x,$t) $id
                incr id
            }
            if {"gate" in $kinds && $t in $channel} {
                set node($id) [list gate $x $t $y [dict get $radius gate]]
                set at(gate,$x,$t) $id
                incr id
            }
        }
    }
    foreach name [array names node] {
        set adjacent($name) {}
        set conflicts($name) {}
    }

    # edges: Metal1 along tracks and between tracks, vias, Metal2 between tracks
    for {set i 0} {$i < [llength $xlist]} {incr i} {
        set x [lindex $xlist $i]
        set next [lindex $xlist $i+1]
        for {set t 0} {$t < $track_count} {incr t} {
            set here $at(m1,$x,$t)
            if {$next ne ""} {
                Edge $here $at(m1,$next,$t) [expr {1 + ($next - $x) / 250.0}]
            }
            if {$t + 1 < $track_count} {
                Edge $here $at(m1,$x,[expr {$t + 1}]) 4
            }
            if {[info exists at(via,$x,$t)]} {
                Edge $here $at(via,$x,$t) 3
                Edge $at(via,$x,$t) $at(m2,$x,$t) 3
                if {$t + 1 < $track_count} {
                    Edge $at(m2,$x,$t) $at(m2,$x,[expr {$t + 1}]) 2
                }
            }
            if {[info exists at(gate,$x,$t)]} {
                Edge $here $at(gate,$x,$t) 1
            }
        }
    }

    # conflicts on each track between Metal1 shapes, and between Metal2 on
    # neighbouring tracks of one Metal2 column
    set by_track {}
    foreach name [array names node] {
        lassign $node($name) kind x t y r
        if {$kind ne "m2"} {
            dict lappend by_track $t $name
        }
    }
    dict for {t names} $by_track {
        set names [lsort -integer -command [list apply {{a b} {
            upvar #0 route::node node
            expr {[lindex $node($a) 1] - [lindex $node($b) 1]}
        }}] $names]
        set count [llength $names]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $names $i]
            lassign $node($a) kind_a xa - - ra
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $names $j]
                lassign $node($b) kind_b xb - - rb
                if {$xb - $xa >= 2 * [dict get $radius via] + $spacing + 100} break
                if {$xb - $xa < $ra + $rb + $spacing} {
                    lappend conflicts($a) $b
                    lappend conflicts($b) $a
                }
            }
        }
    }
    set metal2 {}
    foreach name [array names node] {
        if {[lindex $node($name) 0] eq "m2"} {
            lappend metal2 $name
        }
    }
    foreach a $metal2 {
        lassign $node($a) - xa ta
        foreach b $metal2 {
            if {$b <= $a} continue
            lassign $node($b) - xb tb
            if {abs($xa - $xb) < $m2_spacing && abs($ta - $tb) <= 1} {
                lappend conflicts($a) $b
                lappend conflicts($b) $a
            }
        }
    }
    return $id
}

proc route::Edge {a b cost} {
    variable adjacent
    lappend adjacent($a) $b $cost
    lappend adjacent($b) $a $cost
}

proc route::id {kind x t} {
    variable at
    if {![info exists at($kind,$x,$t)]} {
        return ""
    }
    return $at($kind,$x,$t)
}

# Routes every net. fixed: dict of node and the net that owns it (contact
# strips, reserved pin crossings). terminals: dict of net and its groups, each
# group a list of nodes, any one of which joins the group. Returns a dict of
# net and its used nodes and edges: {nodes {...} edges {{a b} ...}}.
proc route::run {fixed terminals} {
    variable node
    variable conflicts
    variable rounds
    variable history
    variable owners
    variable blocked
    array unset history
    array unset owners
    array unset blocked
    foreach name [array names node] {
        set history($name) 0.0
        set owners($name) {}
        set blocked($name) {}
    }
    dict for {name net} $fixed {
        foreach other [concat $name $conflicts($name)] {
            if {$net ni $blocked($other)} {
                lappend blocked($other) $net
            }
        }
    }

    set order [lsort -command [list apply {{terminals a b} {
        set difference [expr {[llength [dict get $terminals $b]] - [llength [dict get $terminals $a]]}]
        expr {$difference != 0 ? $difference : [string compare $a $b]}
    }} $terminals] [dict keys $terminals]]
    set routes {}
    set pressure 0.5
    for {set round 1} {$round <= $rounds} {incr round} {
        foreach net $order {
            if {[dict exists $routes $net]} {
                Release $net [dict get $routes $net nodes]
            }
            set result [Net $net [dict get $terminals $net] $pressure]
            dict set routes $net $result
            Claim $net [dict get $result nodes]
        }
        set shared [Shared]
        if {![llength $shared]} {
            return $routes
        }
        foreach name $shared {
            set history($name) [expr {$history($name) + 1.0}]
        }
        set pressure [expr {$pressure * 1.6}]
    }
    set nets {}
    foreach name [Shared] {
        foreach net $owners($name) {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    error "nets [join [lsort $nets] {, }] could not be routed apart in $rounds rounds"
}

# True when every group can be reached from the first through nodes that
# no other net's fixed nodes block. fixed: dict of node and owning net.
proc route::reachable {net groups fixed} {
    variable node
    variable adjacent
    variable conflicts
    set open {}
    set seen {}
    foreach name [lindex $groups 0] {
        dict set seen $name 1
        lappend open $name
    }
    while {[llength $open]} {
        set name [lindex $open end]
        set open [lrange $open 0 end-1]
        foreach {next cost} $adjacent($name) {
            if {[dict exists $seen $next]} continue
            set free 1
            foreach other [concat $next $conflicts($next)] {
                if {[dict exists $fixed $other] && [dict get $fixed $other] ne $net} {
                    set free 0
                    break
                }
            }
            if {!$free} continue
            dict set seen $next 1
            if {[lindex $node($next) 0] ne "gate"} {
                lappend open $next
            }
        }
    }
    foreach group [lrange $groups 1 end] {
        set found 0
        foreach name $group {
            if {[dict exists $seen $name]} {
                set found 1
                break
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

proc route::Claim {net names} {
    variable owners
    foreach name $names {
        lappend owners($name) $net
    }
}

proc route::Release {net names} {
    variable owners
    foreach name $names {
        set at [lsearch -exact $owners($name) $net]
        if {$at >= 0} {
            set owners($name) [lreplace $owners($name) $at $at]
        }
    }
}

# Nodes used by two nets, or by one net while a conflicting node has another
proc route::Shared {} {
    variable owners
    variable conflicts
    set found {}
    foreach name [array names owners] {
        set nets [lsort -unique $owners($name)]
        if {![llength $nets]} continue
        set bad [expr {[llength $nets] > 1}]
        if {!$bad} {
            foreach other $conflicts($name) {
                foreach net $owners($other) {
                    if {$net ne [lindex $nets 0]} {
                        set bad 1
                        break
                    }
                }
                if {$bad} break
            }
        }
        if {$bad} {
            lappend found $name
        }
    }
    return [lsort -integer $found]
}

proc route::Cost {net name pressure} {
    variable history
    variable owners
    variable blocked
    variable conflicts
    foreach owner $blocked($name) {
        if {$owner ne $net} {
            return -1
        }
    }
    set others 0
    foreach other [concat $name $conflicts($name)] {
        foreach owner $owners($other) {
            if {$owner ne $net} {
                incr others
            }
        }
    }
    return [expr {1.0 + $history($name) + $pressure * $others * 4.0}]
}

# One net: grow a tree from its first group to the nearest group left,
# until every group is joined
proc route::Net {net groups pressure} {
    variable node
    set tree [lindex $groups 0]
    set left [lrange $groups 1 end]
    set edges {}
    if {[llength $tree] > 1} {
        # a group's nodes are joined already (a strip or a reserved pair)
        for {set i 1} {$i < [llength $tree]} {incr i} {
            lappend edges [list [lindex $tree [expr {$i - 1}]] [lindex $tree $i] fixed]
        }
    }
    while {[llength $left]} {
        set targets {}
        for {set g 0} {$g < [llength $left]} {incr g} {
            foreach name [lindex $left $g] {
                dict set targets $name $g
            }
        }
        set joined -1
        foreach name $tree {
            if {[dict exists $targets $name]} {
                set joined [dict get $targets $name]
                break
            }
        }
        if {$joined < 0} {
            lassign [Search $net $tree $targets $pressure] path cost
            if {![llength $path]} {
                set where [lmap group $left {lrange $node([lindex $group 0]) 0 2}]
                error "net $net could not be routed (no way to [join $where {, }])"
            }
            set joined [dict get $targets [lindex $path end]]
            for {set i 1} {$i < [llength $path]} {incr i} {
                lappend edges [list [lindex $path [expr {$i - 1}]] [lindex $path $i]]
            }
            foreach name $path {
                if {$name ni $tree} {
                    lappend tree $name
                }
            }
        }
        set group [lindex $left $joined]
        if {[llength $group] > 1 && [Fixed $group]} {
            foreach name $group {
                if {$name ni $tree} {
                    lappend tree $name
                }
            }
            for {set i 1} {$i < [llength $group]} {incr i} {
                lappend edges [list [lindex $group [expr {$i - 1}]] [lindex $group $i] fixed]
            }
        }
        set left [lreplace $left $joined $joined]
    }
    return [dict create nodes $tree edges $edges]
}

# A group is fixed (all its nodes joined already) unless it is a choice of
# gate contacts
proc route::Fixed {group} {
    variable node
    foreach name $group {
        if {[lindex $node($name) 0] eq "gate"} {
            return 0
        }
    }
    return 1
}

# Dijkstra from the tree to the cheapest target
proc route::Search {net tree targets pressure} {
    variable adjacent
    variable node
    array set distance {}
    array set from {}
    set heap {}
    foreach name $tree {
        set distance($name) 0.0
        HeapPush heap 0.0 $name
    }
    while {[llength $heap]} {
        lassign [HeapPop heap] cost name
        if {$cost > $distance($name)} continue
        if {[dict exists $targets $name]} {
            set path [list $name]
            while {[info exists from($name)]} {
                set name $from($name)
                set path [linsert $path 0 $name]
            }
            return [list $path $cost]
        }
        foreach {next step} $adjacent($name) {
            # a gate contact is an end, never a way through
            if {[lindex $node($next) 0] eq "gate" && ![dict exists $targets $next]} continue
            set price [Cost $net $next $pressure]
            if {$price < 0} continue
            set total [expr {$cost + $step * $price}]
            if {![info exists distance($next)] || $total < $distance($next)} {
                set distance($next) $total
                set from($next) $name
                HeapPush heap $total $next
            }
        }
    }
    return {{} 0}
}

proc route::HeapPush {heapName cost name} {
    upvar 1 $heapName heap
    lappend heap [list $cost $name]
    set i [expr {[llength $heap] - 1}]
    while {$i > 0} {
        set parent [expr {($i - 1) / 2}]
        if {[lindex $heap $parent 0] <= $cost} break
        set item [lindex $heap $parent]
        lset heap $parent [lindex $heap $i]
        lset heap $i $item
        set i $parent
    }
}

proc route::HeapPop {heapName} {
    upvar 1 $heapName heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lrange $heap 0 end-1]
    set count [llength $heap]
    if {$count} {
        lset heap 0 $last
        set i 0
        while 1 {
            set left [expr {2 * $i + 1}]
            set right [expr {$left + 1}]
            set small $i
            if {$left < $count && [lindex $heap $left 0] < [lindex $heap $small 0]} {
                set small $left
            }
            if {$right < $count && [lindex $heap $right 0] < [lindex $heap $small 0]} {
                set small $right
            }
            if {$small == $i} break
            set item [lindex $heap $small]
            lset heap $small [lindex $heap $i]
            lset heap $i $item
            set i $small
        }
    }
    return $top
}
