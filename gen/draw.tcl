# Cell geometry: devices, contacts, wells, rails, routing and pins
#
# Everything here is in nm on the 5 nm grid, as a list of shapes
# {layer x0 y0 x1 y1 net}. Layers are the kit's Magic types; the Magic
# step paints them in list order. Nothing here needs Magic, so the
# geometry can be built and checked in tclsh as well.

namespace eval draw {
    variable shapes {}
    variable labels {}
    variable names {
        Act.a Act.b Gat.a Gat.b Gat.c Gat.d Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f
        M1.a M1.b M1.c1 M1.d V1.a V1.c V1.c1 NW.c NW.d NW.e NW.f
        pSD.a pSD.b pSD.c pSD.c1 pSD.d
    }
    variable rule
}

proc draw::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc draw::load_rules {} {
    variable names
    variable rule
    set rule {}
    foreach name $names {
        dict set rule $name [nm [rules::get $name]]
    }
}

proc draw::R {name} {
    variable rule
    return [dict get $rule $name]
}

proc draw::T {name} {
    return [nm [template::get $name]]
}

proc draw::shape {layer x0 y0 x1 y1 {net ""}} {
    variable shapes
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer shape ($x0 $y0 $x1 $y1) on net '$net'"
    }
    foreach value [list $x0 $y0 $x1 $y1] {
        if {$value % 5} {
            error "$layer shape ($x0 $y0 $x1 $y1) is off the 5 nm grid"
        }
    }
    lappend shapes [list $layer $x0 $y0 $x1 $y1 $net]
}

proc draw::label {net x y} {
    variable labels
    lappend labels [list $net $x $y]
}

proc draw::round_up {value step} {
    return [expr {(($value + $step - 1) / $step) * $step}]
}

# Frame shared by every cell: NWell, pSD band and rails
proc draw::frame {width {psd_notch {}}} {
    set height [T height]
    set half [expr {[T rail_width] / 2}]
    # NWell reaches past the cell by what NW.c asks of diffusion at the
    # template's edges; neighbours and the mirrored row merge with it
    set side [expr {max(0, [R NW.c] - [R Act.b] / 2)}]
    set top [expr {max($height, [T diff_top] + [R NW.c])}]
    shape nwell [expr {-$side}] [T nwell_y] [expr {$width + $side}] $top
    if {$psd_notch eq ""} {
        shape psd_hint 0 [T psd_y] $width $height
    } else {
        shape psd_hint 0 [T psd_y] $width $psd_notch
    }
    shape m1 0 [expr {-$half}] $width $half VSS
    shape m1 0 [expr {$height - $half}] $width [expr {$height + $half}] VDD
    label VSS [expr {$width / 2}] 0
    label VDD [expr {$width / 2}] $height
}

proc draw::filler {sites} {
    variable shapes {}
    variable labels {}
    load_rules
    set width [expr {$sites * [T site_width]}]
    frame $width
    return $width
}

# Well and substrate ties under the rails
proc draw::tap {sites} {
    variable shapes {}
    variable labels {}
    load_rules
    set width [expr {$sites * [T site_width]}]
    set height [T height]
    set half [expr {[T rail_width] / 2}]
    set cut [R Cnt.a]
    set enclosure [R Cnt.c]

    # n tie: inside the NWell by NW.e on the cell's own sides and top
    set tie_x0 [R NW.e]
    set tie_x1 [expr {$width - [R NW.e]}]
    set n_y1 [expr {$height - [R NW.e]}]
    set n_y0 [expr {$n_y1 - $cut - 2 * $enclosure}]
    # p tie: clear of the NWell by NW.f, and tall enough that its pSD
    # (the tie grown by pSD.c1) meets the pSD.k area
    set p_y0 [T diff_bottom]
    set grown [expr {$tie_x1 - $tie_x0 + 2 * [R pSD.c1]}]
    set tall [expr {int(ceil([rules::get pSD.k] * 1e6 / $grown)) - 2 * [R pSD.c1]}]
    set p_y1 [expr {$p_y0 + max($cut + 2 * $enclosure, [round_up $tall 5])}]
    if {$p_y1 + [R NW.f] > [T nwell_y]} {
        error "p tie does not fit under the NWell edge"
    }

    # pSD stops short of the n tie by pSD.d, and that band is pSD.a wide
    set notch [expr {$n_y0 - [R pSD.d]}]
    if {$notch - [T psd_y] < [R pSD.a]} {
        error "pSD band under the n tie is narrower than pSD.a"
    }
    frame $width $notch

    shape m1 $tie_x0 [expr {$n_y0 + $enclosure - [R M1.c1]}] $tie_x1 $height VDD
    shape m1 $tie_x0 0 $tie_x1 [expr {$p_y1 - $enclosure + [R M1.c1]}] VSS
    shape nsd $tie_x0 $n_y0 $tie_x1 $n_y1 VDD
    shape psd $tie_x0 $p_y0 $tie_x1 $p_y1 VSS
    shape nsc [expr {$tie_x0 + $enclosure}] [expr {$n_y0 + $enclosure}] \
        [expr {$tie_x1 - $enclosure}] [expr {$n_y1 - $enclosure}] VDD
    shape psc [expr {$tie_x0 + $enclosure}] [expr {$p_y0 + $enclosure}] \
        [expr {$tie_x1 - $enclosure}] [expr {$p_y1 - $enclosure}] VSS
    return $width
}

# x positions of gate columns and diffusion slots. A slot between two
# columns is shared when both rows continue through it, else the rows
# break there.
proc draw::columns_x {columns flips} {
    set count [llength $columns]
    set gate [R Gat.a]
    set cut [R Cnt.a]
    set to_gate [R Cnt.f]
    set enclosure [R Cnt.c]
    set slot_shared [expr {2 * $to_gate + $cut}]
    set slot_break [expr {2 * ($to_gate + $cut + $enclosure) + [R Act.b]}]

    set x [expr {[R Act.b] / 2 + $enclosure + $cut + $to_gate}]
    set x [round_up $x 5]
    set gates {}
    set slots {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i > 0} {
            set shared 1
            foreach row {n p} {
                set left [lindex [place::sides [dict get [lindex $columns [expr {$i-1}]] $row] [lindex $flips [expr {$i-1}]]] 1]
                set right [lindex [place::sides [dict get [lindex $columns $i] $row] [lindex $flips $i]] 0]
                if {$left ne $right || $left eq ""} {
                    set shared 0
                }
            }
            lappend slots [expr {$shared ? "shared" : "break"}]
            set x [expr {$x + ($shared ? $slot_shared : $slot_break)}]
        }
        lappend gates $x
        set x [expr {$x + $gate}]
    }
    set right [expr {$x + $to_gate + $cut + $enclosure + [R Act.b] / 2}]
    return [list $gates $slots $right]
}

# Static cell from folded devices
proc draw::logic {cell devices ports} {
    variable shapes {}
    variable labels {}
    load_rules
    set site [T site_width]
    set gate [R Gat.a]
    set cut [R Cnt.a]
    set to_gate [R Cnt.f]
    set enclosure [R Cnt.c]

    lassign [template::n_band] n_bottom n_top
    lassign [template::p_band] p_bottom p_top
    set n_bottom [nm $n_bottom]
    set n_top [nm $n_top]
    set p_bottom [nm $p_bottom]
    set p_top [nm $p_top]

    foreach device $devices {
        if {abs([dict get $device l] - [rules::get Gat.a]) > 1e-6} {
            error "$cell: [dict get $device name] has l = [dict get $device l]; only the minimum length is drawn"
        }
    }
    set folded [place::fold $devices [expr {($n_top - $n_bottom) / 1000.0}] [expr {($p_top - $p_bottom) / 1000.0}]]
    lassign [place::order [place::pair $folded]] columns flips
    lassign [columns_x $columns $flips] gates slots right

    # width: whole sites, devices centred on the site grid
    set width [round_up $right $site]
    set shift [expr {(($width - $right) / 2 / 5) * 5}]
    set gates [lmap x $gates {expr {$x + $shift}}]
    frame $width

    # diffusion rows: n against the bottom of its band, p against the top
    set contacts {}
    set gate_nets {}
    for {set i 0} {$i < [llength $columns]} {incr i} {
        set column [lindex $columns $i]
        set flipped [lindex $flips $i]
        set x0 [lindex $gates $i]
        set x1 [expr {$x0 + $gate}]
        set span {}
        foreach row {n p} {
            set device [dict get $column $row]
            if {$device eq ""} continue
            set w [nm [dict get $device w]]
            if {$row eq "n"} {
                set y0 $n_bottom
                set y1 [expr {$n_bottom + $w}]
                set type ndiff
            } else {
                set y0 [expr {$p_top - $w}]
                set y1 $p_top
                set type pdiff
            }
            lassign [place::sides $device $flipped] left_net right_net
            set left_x [expr {$x0 - $to_gate - $cut - $enclosure}]
            set right_x [expr {$x1 + $to_gate + $cut + $enclosure}]
            shape $type $left_x $y0 $right_x $y1
            lappend contacts [list $row $left_net [expr {$x0 - $to_gate - $cut}] $y0 $y1]
            lappend contacts [list $row $right_net [expr {$x1 + $to_gate}] $y0 $y1]
            lappend span $y0 $y1
            dict lappend gate_nets [dict get $device gate] [list $i $row $y0 $y1]
        }
        set low [expr {[tcl::mathfunc::min {*}$span] - [R Gat.c]}]
        set high [expr {[tcl::mathfunc::max {*}$span] + [R Gat.c]}]
        shape poly $x0 $low $x1 $high
    }

    route $cell $width $gates $contacts $gate_nets $ports
    return $width
}

# Route every net: rails, gate contacts, diffusion spines, then pins
proc draw::route {cell width gates contacts gate_nets ports} {
    variable shapes
    set cut [R Cnt.a]
    set enclosure [R Cnt.c]
    set m1_end [R M1.c1]
    set height [T height]
    set clear [expr {[T rail_width] / 2 + [R M1.b] + $m1_end}]
    set gate [R Gat.a]

    # diffusion contacts, one for each row and slot
    set seen {}
    set pads {}
    set n_m1_top 0
    set p_m1_bottom $height
    set n_diff_top 0
    set p_diff_bottom $height
    foreach contact $contacts {
        lassign $contact row net x y0 y1
        if {[dict exists $seen "$row,$x"]} continue
        dict set seen "$row,$x" 1
        set cy0 [expr {$y0 + $enclosure}]
        set cy1 [expr {$y1 - $enclosure}]
        if {$row eq "n"} {
            set n_diff_top [expr {max($n_diff_top, $y1)}]
            if {$net ne "VSS"} { set cy0 [expr {max($cy0, $clear)}] }
            set type ndc
        } else {
            set p_diff_bottom [expr {min($p_diff_bottom, $y0)}]
            if {$net ne "VDD"} { set cy1 [expr {min($cy1, $height - $clear)}] }
            set type pdc
        }
        if {$cy1 - $cy0 < $cut} {
            error "$cell: net $net: no room for a diffusion contact at x = $x"
        }
        set x1 [expr {$x + $cut}]
        shape m1 $x [expr {$cy0 - $m1_end}] $x1 [expr {$cy1 + $m1_end}] $net
        shape $type $x $cy0 $x1 $cy1 $net
        if {$net eq "VSS" && $row eq "n"} {
            shape m1 $x 0 $x1 [expr {$cy1 + $m1_end}] VSS
        } elseif {$net eq "VDD" && $row eq "p"} {
            shape m1 $x [expr {$cy0 - $m1_end}] $x1 $height VDD
        } elseif {$net in {VDD VSS}} {
            error "$cell: $net on a [string toupper $row] diffusion is not drawn"
        } else {
            dict lappend pads $net [list $row $x [expr {$cy0 - $m1_end}] $x1 [expr {$cy1 + $m1_end}]]
        }
        if {$row eq "n"} {
            set n_m1_top [expr {max($n_m1_top, $cy1 + $m1_end)}]
        } else {
            set p_m1_bottom [expr {min($p_m1_bottom, $cy0 - $m1_end)}]
        }
    }

    # gate contacts on the lowest gap track that clears both rows
    set track_y {}
    foreach y [template::m1_tracks] {
        set y [nm $y]
        set low [expr {$y - $cut / 2}]
        set high [expr {$y + $cut / 2}]
        if {$low - $n_diff_top >= [R Cnt.e] && $p_diff_bottom - $high >= [R Cnt.e] \
                && $low - $n_m1_top >= [R M1.b] && $p_m1_bottom - $high >= [R M1.b]} {
            lappend track_y $y
        }
    }
    if {![llength $track_y]} {
        error "$cell: no Metal1 track between the rows for gate contacts"
    }
    set y [lindex $track_y 0]
    dict for {net places} $gate_nets {
        set columns [lsort -unique -integer [lmap place $places {lindex $place 0}]]
        foreach column $columns {
            set xc [expr {[lindex $gates $column] + $gate / 2}]
            set cx0 [expr {$xc - $cut / 2}]
            set cx1 [expr {$cx0 + $cut}]
            set poly_pad [R Cnt.d]
            shape poly [expr {$cx0 - $poly_pad}] [expr {$y - $cut / 2 - $poly_pad}] \
                [expr {$cx1 + $poly_pad}] [expr {$y + $cut / 2 + $poly_pad}]
            shape m1 [expr {$cx0 - $m1_end}] [expr {$y - $cut / 2}] \
                [expr {$cx1 + $m1_end}] [expr {$y + $cut / 2}] $net
            shape pc $cx0 [expr {$y - $cut / 2}] $cx1 [expr {$y + $cut / 2}] $net
        }
        if {[llength $columns] > 1} {
            set x0 [expr {[lindex $gates [lindex $columns 0]] + $gate / 2 - $cut / 2 - $m1_end}]
            set x1 [expr {[lindex $gates [lindex $columns end]] + $gate / 2 + $cut / 2 + $m1_end}]
            shape m1 $x0 [expr {$y - $cut / 2}] $x1 [expr {$y + $cut / 2}] $net
        }
    }

    # diffusion nets: a spine on a Metal2 track, tabs out to each contact
    set tracks [lmap x [template::m2_tracks [expr {$width / 1000.0}]] {nm $x}]
    dict for {net list} $pads {
        if {[llength $list] == 1 && $net ni $ports} continue
        set centre 0
        foreach pad $list {
            lassign $pad row x0 y0 x1 y1
            set centre [expr {$centre + ($x0 + $x1) / 2.0 / [llength $list]}]
        }
        set candidates [lsort -real -index 1 [lmap x $tracks {list $x [expr {abs($x - $centre)}]}]]
        set placed 0
        foreach candidate $candidates {
            set x [lindex $candidate 0]
            set sx0 [expr {$x - [R M1.a] / 2}]
            set sx1 [expr {$sx0 + [R M1.a]}]
            set low [tcl::mathfunc::min {*}[lmap pad $list {lindex $pad 2}]]
            set high [tcl::mathfunc::max {*}[lmap pad $list {lindex $pad 4}]]
            set trial [list [list m1 $sx0 $low $sx1 $high $net]]
            foreach pad $list {
                lassign $pad row x0 y0 x1 y1
                lappend trial [list m1 [expr {min($x0, $sx0)}] $y0 [expr {max($x1, $sx1)}] $y1 $net]
            }
            if {[clear_of $trial]} {
                foreach item $trial {
                    shape {*}$item
                }
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "$cell: net $net could not be routed"
        }
    }

    pins $cell $width $ports $tracks
    check_metal $cell
}

# True when no shape of the trial comes within M1.b of another net's Metal1
proc draw::clear_of {trial} {
    variable shapes
    set space [R M1.b]
    foreach item $trial {
        lassign $item layer x0 y0 x1 y1 net
        foreach other $shapes {
            lassign $other olayer ox0 oy0 ox1 oy1 onet
            if {$olayer ne "m1" || $onet eq $net} continue
            if {[distance $x0 $y0 $x1 $y1 $ox0 $oy0 $ox1 $oy1] < $space} {
                return 0
            }
        }
    }
    return 1
}

proc draw::distance {x0 y0 x1 y1 ox0 oy0 ox1 oy1} {
    set dx [expr {max(0, max($ox0 - $x1, $x0 - $ox1))}]
    set dy [expr {max(0, max($oy0 - $y1, $y0 - $oy1))}]
    return [expr {hypot($dx, $dy)}]
}

# Every signal port covers two crossings of Metal1 and Metal2 tracks;
# a port short of that is stretched along its track
proc draw::pins {cell width ports tracks} {
    variable shapes
    set rows [lmap y [template::m1_tracks] {nm $y}]
    set edge [expr {[R M1.b] / 2}]
    foreach port $ports {
        if {$port in {VDD VSS}} continue
        set mine [lsearch -all -inline -index 5 -exact [lsearch -all -inline -index 0 -exact $shapes m1] $port]
        if {![llength $mine]} {
            error "$cell: port $port has no Metal1"
        }
        set crossings [covered $mine $tracks $rows]
        if {[llength $crossings] < 2} {
            set done 0
            foreach item $mine {
                lassign $item layer x0 y0 x1 y1 net
                set y [expr {($y0 + $y1) / 2}]
                if {$y ni $rows} continue
                foreach x [lsort -integer -decreasing $tracks] {
                    set nx0 [expr {min($x0, $x - [R M1.a] / 2)}]
                    set nx1 [expr {max($x1, $x + [R M1.a] / 2)}]
                    if {$nx0 < $edge || $nx1 > $width - $edge} continue
                    set stretched [list m1 $nx0 $y0 $nx1 $y1 $port]
                    if {[llength [covered [list $stretched] $tracks $rows]] >= 2 && [clear_of [list $stretched]]} {
                        shape {*}$stretched
                        set done 1
                        break
                    }
                }
                if {$done} break
            }
            if {!$done} {
                error "$cell: port $port cannot reach two Metal2 track crossings"
            }
            set mine [lsearch -all -inline -index 5 -exact [lsearch -all -inline -index 0 -exact $shapes m1] $port]
            set crossings [covered $mine $tracks $rows]
        }
        lassign [lindex $crossings 0] x y
        label $port $x $y
    }
}

proc draw::covered {items tracks rows} {
    set found {}
    foreach x $tracks {
        foreach y $rows {
            foreach item $items {
                lassign $item layer x0 y0 x1 y1
                if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
                    lappend found [list $x $y]
                    break
                }
            }
        }
    }
    return $found
}

# Metal1 of different nets at least M1.b apart, shapes inside the cell
proc draw::check_metal {cell} {
    variable shapes
    set metal [lsearch -all -inline -index 0 -exact $shapes m1]
    set count [llength $metal]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $metal $i] layer x0 y0 x1 y1 net
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $metal $j] layer ox0 oy0 ox1 oy1 onet
            if {$net eq $onet} continue
            if {[distance $x0 $y0 $x1 $y1 $ox0 $oy0 $ox1 $oy1] < [R M1.b]} {
                error "$cell: Metal1 of $net and $onet closer than M1.b"
            }
        }
    }
}
