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
        Act.a Act.b Act.c Gat.a Gat.b Gat.c Gat.d Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f
        M1.a M1.b M1.c1 V1.a V1.b V1.c V1.c1 Vn.c Vn.c1 M2.a M2.b NW.c NW.d NW.e NW.f
        pSD.a pSD.c pSD.c1 pSD.d1
    }
    variable rule
    # sites a cell may grow by when it will not route at its least width,
    # and placements tried at each width
    variable widening 2
    variable tries 3
    # choices of pin crossings tried for one placement and width
    variable attempts 12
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

# Frame shared by every cell: NWell, pSD band and rails. The pSD band covers
# psd_y to the top edge along both side edges of every cell, so that abutted
# cells meet along a whole edge and never at a corner point. A hole in the
# band, for a tie, must be closed on every side.
proc draw::frame {width {hole {}}} {
    set height [T height]
    set half [expr {[T rail_width] / 2}]
    # NWell reaches past the cell by what NW.c asks of diffusion at the
    # template's edges; neighbours and the mirrored row merge with it
    set side [expr {max(0, [R NW.c] - [R Act.b] / 2)}]
    set top [expr {max($height, [T diff_top] + [R NW.c])}]
    shape nwell [expr {-$side}] [T nwell_y] [expr {$width + $side}] $top
    if {$hole eq ""} {
        shape psd_hint 0 [T psd_y] $width $height
    } else {
        # The arms beside the hole stand alone at the ends of a row, so they
        # reach past the side edges where the cell leaves them under pSD.a.
        lassign $hole x0 y0 x1 y1
        set left [expr {min(0, $x0 - [R pSD.a])}]
        set right [expr {max($width, $x1 + [R pSD.a])}]
        shape psd_hint $left [T psd_y] $right $y0
        shape psd_hint $left $y0 $x0 $y1
        shape psd_hint $x1 $y0 $right $y1
        shape psd_hint $left $y1 $right $height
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

# Well and substrate ties
proc draw::tap {sites} {
    variable shapes {}
    variable labels {}
    load_rules
    set width [expr {$sites * [T site_width]}]
    set height [T height]
    set cut [R Cnt.a]
    set enclosure [R Cnt.c]
    set tie [expr {$cut + 2 * $enclosure}]
    set tie_x0 [round_up [expr {($width - $tie) / 2}] 5]
    set tie_x1 [expr {$tie_x0 + $tie}]

    # n tie: in a hole of the pSD band, pSD.d1 clear of it, with pSD.a of
    # band left above. The hole must be larger than pSD.l, the least area
    # that pSD may enclose. The tie is tall enough for two cuts.
    set hole_x0 [expr {$tie_x0 - [R pSD.d1]}]
    set hole_x1 [expr {$tie_x1 + [R pSD.d1]}]
    set hole_y1 [expr {$height - [R pSD.a]}]
    set n_y1 [expr {$hole_y1 - [R pSD.d1]}]
    set hole_width [expr {$hole_x1 - $hole_x0}]
    set least [expr {int(ceil([rules::get pSD.l] * 1e6 / $hole_width)) - 2 * [R pSD.d1]}]
    set n_y0 [expr {$n_y1 - max(2 * $cut + [R Cnt.b] + 2 * $enclosure, [round_up $least 5])}]
    set hole_y0 [expr {$n_y0 - [R pSD.d1]}]
    if {$hole_y0 - [T psd_y] < [R pSD.a]} {
        error "pSD band under the n tie is narrower than pSD.a"
    }
    if {$hole_width * ($hole_y1 - $hole_y0) <= [rules::get pSD.l] * 1e6} {
        error "the pSD hole around the n tie is not larger than pSD.l"
    }

    # p tie: clear of the NWell by NW.f, and tall enough that its pSD
    # (the tie grown by pSD.c1) meets the pSD.k area
    set p_x0 [R NW.e]
    set p_x1 [expr {$width - [R NW.e]}]
    set p_y0 [T diff_bottom]
    set grown [expr {$p_x1 - $p_x0 + 2 * [R pSD.c1]}]
    set tall [expr {int(ceil([rules::get pSD.k] * 1e6 / $grown)) - 2 * [R pSD.c1]}]
    set p_y1 [expr {$p_y0 + max($cut + 2 * $enclosure, [round_up $tall 5])}]
    if {$p_y1 + [R NW.f] > [T nwell_y]} {
        error "p tie does not fit under the NWell edge"
    }

    frame $width [list $hole_x0 $hole_y0 $hole_x1 $hole_y1]
    shape m1 $tie_x0 [expr {$n_y0 + $enclosure - [R M1.c1]}] $tie_x1 $height VDD
    shape m1 $p_x0 0 $p_x1 [expr {$p_y1 - $enclosure + [R M1.c1]}] VSS
    shape nsd $tie_x0 $n_y0 $tie_x1 $n_y1 VDD
    shape psd $p_x0 $p_y0 $p_x1 $p_y1 VSS
    shape nsc [expr {$tie_x0 + $enclosure}] [expr {$n_y0 + $enclosure}] \
        [expr {$tie_x1 - $enclosure}] [expr {$n_y1 - $enclosure}] VDD
    shape psc [expr {$p_x0 + $enclosure}] [expr {$p_y0 + $enclosure}] \
        [expr {$p_x1 - $enclosure}] [expr {$p_y1 - $enclosure}] VSS
    return $width
}

# Layout of the columns: x of each gate, slot widths, contacts and the
# diffusion of each band. Everything is in nm; gates start at x0 and are as
# long as their devices' channels.
proc draw::geometry {columns ports {spread 0}} {
    set count [llength $columns]
    set bands [dict create n [place::band $columns n] p [place::band $columns p]]
    set contacted [Contacted $columns $bands $ports]
    set widths {}
    for {set s 0} {$s <= $count} {incr s} {
        set width [SlotWidth $columns $bands $contacted $s]
        if {$s > 0 && $s < $count} {
            incr width $spread
        }
        lappend widths $width
    }
    for {set tries 0} {$tries <= $count} {incr tries} {
        set gates {}
        set x [lindex $widths 0]
        for {set c 0} {$c < $count} {incr c} {
            if {$c > 0} {
                set x [expr {$x + [lindex $widths $c]}]
            }
            lappend gates $x
            set x [expr {$x + [Length [lindex $columns $c]]}]
        }
        set right [expr {$x + [lindex $widths $count]}]
        set contacts [Contacts $columns $bands $contacted $gates]
        set pieces [Diffusion $columns $bands $contacts $gates]
        set short [DiffusionGap $pieces $gates]
        if {$short eq ""} break
        lassign $short slot deficit
        lset widths $slot [expr {[lindex $widths $slot] + [round_up $deficit 5]}]
    }
    if {$short ne ""} {
        error "diffusion pieces stay closer than Act.b after widening"
    }
    return [dict create gates $gates right $right contacts $contacts pieces $pieces bands $bands]
}

# Score of a placement for the order search: whole sites first, then the
# span of each net's gate columns, since long gate nets crowd the channel
proc draw::placement_width {ports columns} {
    set sites [expr {([dict get [geometry $columns $ports] right] + [T site_width] - 1) / [T site_width]}]
    set spans {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        dict lappend spans [ColumnGate [lindex $columns $c]] $c
    }
    set length 0
    dict for {net list} $spans {
        incr length [expr {[tcl::mathfunc::max {*}$list] - [tcl::mathfunc::min {*}$list]}]
    }
    return [expr {$sites * 1000 + $length}]
}

# Nets whose diffusion needs a contact: everything but a series node met
# once between exactly two fingers
proc draw::Contacted {columns bands ports} {
    set seen {}
    set gates {}
    foreach column $columns {
        foreach band {n p} {
            set item [dict get $column $band]
            if {$item ne ""} {
                lappend gates [dict get [lindex $item 0] gate]
            }
        }
    }
    dict for {band slots} $bands {
        foreach slot $slots {
            switch -- [dict get $slot kind] {
                start { dict lappend seen [dict get $slot right] end }
                end { dict lappend seen [dict get $slot left] end }
                shared { dict lappend seen [dict get $slot left] shared }
                break {
                    dict lappend seen [dict get $slot left] end
                    dict lappend seen [dict get $slot right] end
                }
                pass { dict lappend seen [dict get $slot left] pass }
            }
        }
    }
    set contacted {}
    dict for {net places} $seen {
        # a run under empty columns is one node: pass slots, then a shared one
        set places [lsearch -all -inline -not -exact $places pass]
        set series [expr {$places eq "shared" && $net ni $ports && $net ni $gates && $net ni {VDD VSS}}]
        if {!$series} {
            lappend contacted $net
        }
    }
    return $contacted
}

# Gate edge to gate edge across slot s (or cell edge to gate at the ends)
proc draw::SlotWidth {columns bands contacted s} {
    set count [llength $columns]
    set contact [expr {[R Cnt.f] + [R Cnt.a] + [R Cnt.c]}]
    set overhang [expr {([R Cnt.a] + 2 * [R Cnt.d] - [R Gat.a]) / 2}]
    if {$s == 0 || $s == $count} {
        set width [expr {[R Gat.b] / 2 + $overhang}]
    } else {
        set width [expr {[R Gat.b] + 2 * $overhang}]
    }
    foreach band {n p} {
        set slot [lindex [dict get $bands $band] $s]
        set need 0
        switch -- [dict get $slot kind] {
            start - end {
                set need $contact
                if {$s == 0 || $s == $count} {
                    # p diffusion keeps pSD.c from the side, so that its implant
                    # stays inside the cell even beside a tap, whose pSD stops
                    # short of its n tie
                    set margin [expr {$band eq "p" ? max([R Act.b] / 2, [R pSD.c]) : [R Act.b] / 2}]
                    set need [expr {$contact + $margin}]
                }
            }
            break { set need [expr {2 * $contact + [R Act.b]}] }
            pass { set need [expr {2 * [R Cnt.f] + [R Cnt.a]}] }
            shared {
                set both [expr {$s > 0 && [dict get [lindex $columns [expr {$s - 1}]] $band] ne ""}]
                if {$both && [dict get $slot left] in $contacted} {
                    set need [expr {2 * [R Cnt.f] + [R Cnt.a]}]
                } elseif {$both} {
                    set need [R Gat.b]
                }
            }
        }
        set width [expr {max($width, $need)}]
    }
    return [round_up $width 5]
}

# Diffusion contacts: {band net x y0 y1 slot}, with the cut's x at its left
# edge and the cut's y range trimmed to free tracks for wiring
proc draw::Contacts {columns bands contacted gates} {
    set count [llength $columns]
    set found {}
    foreach band {n p} {
        set slots [dict get $bands $band]
        for {set s 0} {$s <= $count} {incr s} {
            set slot [lindex $slots $s]
            set places {}
            switch -- [dict get $slot kind] {
                start {
                    lappend places [dict get $slot right] right $s
                }
                end {
                    lappend places [dict get $slot left] left [expr {$s - 1}]
                }
                break {
                    lappend places [dict get $slot left] left [expr {$s - 1}]
                    lappend places [dict get $slot right] right $s
                }
                pass {
                    if {[dict get [lindex $columns [expr {$s - 1}]] $band] eq ""} continue
                    lappend places [dict get $slot left] left [expr {$s - 1}]
                }
                shared {
                    if {[dict get [lindex $columns [expr {$s - 1}]] $band] eq ""} continue
                    lappend places [dict get $slot left] middle $s
                }
            }
            foreach {net side column} $places {
                if {$net ni $contacted} continue
                set gate [lindex $gates $column]
                switch -- $side {
                    left { set x [expr {$gate + [Length [lindex $columns $column]] + [R Cnt.f]}] }
                    right { set x [expr {$gate - [R Cnt.f] - [R Cnt.a]}] }
                    middle {
                        set previous [expr {[lindex $gates [expr {$s - 1}]] + [Length [lindex $columns [expr {$s - 1}]]]}]
                        set x [expr {($previous + $gate - [R Cnt.a]) / 2 / 5 * 5}]
                    }
                }
                # the cut sits inside the narrower of the fingers beside it
                set heights {}
                foreach c [list [expr {$s - 1}] $s] {
                    if {$c < 0 || $c >= $count} continue
                    set item [dict get [lindex $columns $c] $band]
                    if {$item eq ""} continue
                    if {$net in [place::sides $item]} {
                        lappend heights [nm [dict get [lindex $item 0] w]]
                    }
                }
                set height [tcl::mathfunc::min {*}$heights]
                lassign [CutRange $band $net $height] y0 y1
                lappend found [list $band $net $x $y0 $y1 $s]
            }
        }
    }
    return $found
}

# y range of a diffusion contact cut. Its Metal1 takes the end caps on the
# sides, so the cut's own height is all the Metal1 it needs. Of the band's
# tracks it covers as few as it can, so that the rest stay free for wiring:
# one middle track for a signal, the track by the rail for a supply.
proc draw::CutRange {band net height} {
    set tracks [lmap y [template::m1_tracks] {nm $y}]
    # clear of a via pad on the next track, which is taller than a wire
    set keep [expr {[R V1.a] / 2 + [R V1.c] + [R M1.b]}]
    if {$band eq "n"} {
        set bottom [nm [lindex [template::n_band] 0]]
        set low [expr {$bottom + [R Cnt.c]}]
        set high [expr {min($bottom + $height - [R Cnt.c], [lindex $tracks 2] - $keep)}]
        set choices [expr {$net eq "VSS" ? {{0} {0 1}} : {{1} {0} {0 1}}}]
    } else {
        set top [nm [lindex [template::p_band] 1]]
        set low [expr {max($top - $height + [R Cnt.c], [lindex $tracks 3] + $keep)}]
        set high [expr {$top - [R Cnt.c]}]
        set choices [expr {$net eq "VDD" ? {{6} {5 6} {4 5 6}} : {{5} {4} {4 5} {5 6} {4 5 6}}}]
    }
    foreach owned $choices {
        set y0 $low
        set y1 $high
        set below [expr {[lindex $owned 0] - 1}]
        set above [expr {[lindex $owned end] + 1}]
        if {$below >= 0} {
            set y0 [expr {max($y0, [lindex $tracks $below] + $keep)}]
        }
        if {$above < [llength $tracks]} {
            set y1 [expr {min($y1, [lindex $tracks $above] - $keep)}]
        }
        if {$y1 - $y0 >= [R Cnt.a]} {
            return [list $y0 $y1]
        }
    }
    error "net $net: a $height nm finger leaves no room for a contact clear of the channel"
}

# Diffusion rectangles of each band: {band x0 x1 y0 y1}, one per finger and
# one for each stretch under a column with no finger
proc draw::Diffusion {columns bands contacts gates} {
    set count [llength $columns]
    set reach [expr {[R Cnt.f] + [R Cnt.a] + [R Cnt.c]}]
    lassign [template::n_band] n_bottom
    lassign [template::p_band] - p_top
    set n_bottom [nm $n_bottom]
    set p_top [nm $p_top]
    set pieces {}
    foreach band {n p} {
        set slots [dict get $bands $band]
        for {set c 0} {$c < $count} {incr c} {
            set item [dict get [lindex $columns $c] $band]
            if {$item eq ""} continue
            set height [nm [dict get [lindex $item 0] w]]
            set gate [lindex $gates $c]
            set length [Length [lindex $columns $c]]
            set left_slot [lindex $slots $c]
            set right_slot [lindex $slots [expr {$c + 1}]]
            # Across a shared slot each finger reaches past the middle by
            # Act.c where it is the taller, and stays Gat.d off the next gate
            if {[dict get $left_slot kind] eq "shared" && [dict get [lindex $columns [expr {$c - 1}]] $band] ne ""} {
                set slot [expr {$gate - [lindex $gates [expr {$c - 1}]] - [Length [lindex $columns [expr {$c - 1}]]]}]
                set x0 [expr {$gate - min(max($slot - $slot / 2 / 5 * 5, [R Act.c]), $slot - [R Gat.d])}]
            } else {
                set x0 [expr {$gate - $reach}]
            }
            if {[dict get $right_slot kind] eq "shared" && [dict get [lindex $columns [expr {$c + 1}]] $band] ne ""} {
                set slot [expr {[lindex $gates [expr {$c + 1}]] - $gate - $length}]
                set x1 [expr {$gate + $length + min(max($slot / 2 / 5 * 5, [R Act.c]), $slot - [R Gat.d])}]
            } elseif {[dict get $right_slot kind] eq "pass"} {
                # runs on under the empty columns to the next finger
                set k [expr {$c + 1}]
                while {[dict get [lindex $columns $k] $band] eq ""} { incr k }
                set next_height [nm [dict get [lindex [dict get [lindex $columns $k] $band] 0] w]]
                set x1 [lindex $gates $k]
                set height [expr {min($height, $next_height)}]
                lappend pieces [Piece $band $n_bottom $p_top [expr {$gate + $length}] $x1 $height]
                set height [nm [dict get [lindex $item 0] w]]
                set x1 [expr {$gate + $length + max($reach, [R Act.c])}]
            } else {
                set x1 [expr {$gate + $length + $reach}]
            }
            lappend pieces [Piece $band $n_bottom $p_top $x0 $x1 $height]
        }
    }
    return $pieces
}

proc draw::Piece {band n_bottom p_top x0 x1 height} {
    if {$band eq "n"} {
        return [list n $x0 $x1 $n_bottom [expr {$n_bottom + $height}]]
    }
    return [list p $x0 $x1 [expr {$p_top - $height}] $p_top]
}

# First pair of separate diffusion pieces in a band closer than Act.b:
# {slot deficit}, where slot is the slot to widen
proc draw::DiffusionGap {pieces gates} {
    foreach band {n p} {
        set mine [lsort -integer -index 1 [lsearch -all -inline -index 0 -exact $pieces $band]]
        set reach ""
        foreach piece $mine {
            lassign $piece - x0 x1
            if {$reach ne "" && $x0 > $reach && $x0 - $reach < [R Act.b]} {
                return [list [Slot $x0 $gates] [expr {[R Act.b] - ($x0 - $reach)}]]
            }
            if {$reach eq "" || $x1 > $reach} {
                set reach $x1
            }
        }
    }
    return ""
}

# The slot whose widening moves x to the right: the first gate at or after x
proc draw::Slot {x gates} {
    for {set c 0} {$c < [llength $gates]} {incr c} {
        if {[lindex $gates $c] >= $x} {
            return $c
        }
    }
    return [llength $gates]
}

# Static cell from its devices
proc draw::logic {cell devices ports} {
    variable shapes
    variable labels
    variable widening
    variable tries
    load_rules

    # Supply contacts reach the rail beside their own band only.
    foreach device $devices {
        set other [expr {[dict get $device type] eq "n" ? "VDD" : "VSS"}]
        foreach terminal {drain source} {
            if {[dict get $device $terminal] eq $other} {
                error "[dict get $device name] cannot be placed: its $terminal is on $other,\
                    which the generator reaches from the [expr {$other eq "VDD" ? "p" : "n"}] band only"
            }
        }
    }
    foreach device $devices {
        if {[dict get $device l] < [rules::get Gat.a] - 1e-6} {
            error "[dict get $device name] has l = [dict get $device l], under Gat.a"
        }
        if {[nm [dict get $device l]] % 10} {
            error "[dict get $device name] has l = [dict get $device l], off the 10 nm steps that keep its middle on the grid"
        }
    }
    lassign [place::fold_limits] n_limit p_limit
    set fingers [place::fold $devices $n_limit $p_limit]
    set candidates [place::order $fingers [list draw::placement_width $ports] $tries]

    # The best placements are tried in turn. A cell that will not route at
    # its least width gets a wider pitch, a site at a time, spread over its
    # inner slots in whole 10 nm steps, so that shared slots stay whole.
    set site [T site_width]
    set failures {}
    for {set extra 0} {$extra <= $widening} {incr extra} {
        foreach columns $candidates {
            set shapes {}
            set labels {}
            set inner [expr {max(1, [llength $columns] - 1)}]
            set spread [round_up [expr {$extra * $site / $inner}] 10]
            set layout [geometry $columns $ports $spread]
            set width [round_up [dict get $layout right] $site]
            set shift [expr {($width - [dict get $layout right]) / 2 / 5 * 5}]
            set layout [Shift $layout $shift]
            set crowded [Crowded $cell $columns $layout]
            if {$crowded ne ""} {
                lappend failures $crowded
                continue
            }
            if {[catch {
                set result [route_cell $cell $width $columns $layout $ports]
                frame $width
                foreach piece [dict get $layout pieces] {
                    lassign $piece band x0 x1 y0 y1
                    shape [expr {$band eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x1 $y1
                }
                draw_routes $columns $layout $result
                fill_notches $cell
                fill_area $cell $width
                check $cell $ports
                pin_labels $cell $ports [dict get $result pins]
            } message]} {
                lappend failures $message
                continue
            }
            return $width
        }
    }
    error [lindex $failures end]
}

proc draw::Shift {layout shift} {
    dict set layout gates [lmap x [dict get $layout gates] {expr {$x + $shift}}]
    dict set layout contacts [lmap item [dict get $layout contacts] {
        lset item 2 [expr {[lindex $item 2] + $shift}]
    }]
    dict set layout pieces [lmap item [dict get $layout pieces] {
        lset item 1 [expr {[lindex $item 1] + $shift}]
        lset item 2 [expr {[lindex $item 2] + $shift}]
    }]
    return $layout
}

# Metal1 of a diffusion contact: the cut, grown over every track that it
# would otherwise crowd, and down or up to its rail
proc draw::Strip {contact} {
    lassign $contact band net x y0 y1
    set half [expr {[R M1.a] / 2}]
    set low $y0
    set high $y1
    set covered {}
    set t 0
    foreach y [lmap y [template::m1_tracks] {nm $y}] {
        if {$y - $half < $high + [R M1.b] && $y + $half > $low - [R M1.b]} {
            lappend covered $t
            set low [expr {min($low, $y - $half)}]
            set high [expr {max($high, $y + $half)}]
        }
        incr t
    }
    if {$net eq "VSS"} {
        set low 0
    } elseif {$net eq "VDD"} {
        set high [T height]
    }
    return [list $low $high $covered]
}

# Grid, terminals and pin crossings of one cell, then the router. Returns
# the router's result with the pin crossings under "pins".
proc draw::route_cell {cell width columns layout ports} {
    variable attempts
    set tracks [lmap y [template::m1_tracks] {nm $y}]
    set channel {2 3}
    set edge [expr {[R M1.b] / 2}]
    set radius [dict create wire [expr {[R M1.a] / 2}] \
        via [expr {[R V1.a] / 2 + [R V1.c1]}] \
        gate [expr {[R Cnt.a] / 2 + [R M1.c1]}]]

    # grid columns: contacts, gates and Metal2 tracks
    set xs {}
    foreach contact [dict get $layout contacts] {
        set x [expr {[lindex $contact 2] + [R Cnt.a] / 2}]
        dict lappend xs $x strip
    }
    dict set radius strip [expr {[R Cnt.a] / 2 + [R M1.c1]}]
    set gates [dict get $layout gates]
    foreach x $gates {
        dict lappend xs [Centre $x [lindex $columns [lsearch -exact $gates $x]]] gate
    }
    foreach x [lmap x [template::m2_tracks [expr {$width / 1000.0}]] {nm $x}] {
        if {$x - [dict get $radius via] >= $edge && $x + [dict get $radius via] <= $width - $edge} {
            dict lappend xs $x m2
        }
    }
    route::grid $xs $tracks $channel $radius [R M1.b] [expr {[R M2.a] + [R M2.b]}]

    # contact strips are fixed, and each is one terminal of its net
    set fixed {}
    set terminals {}
    foreach contact [dict get $layout contacts] {
        set net [lindex $contact 1]
        set x [expr {[lindex $contact 2] + [R Cnt.a] / 2}]
        lassign [Strip $contact] low high covered
        set group [lmap t $covered {route::id m1 $x $t}]
        foreach name $group {
            dict set fixed $name $net
        }
        if {$net ni {VDD VSS}} {
            dict lappend terminals $net $group
        }
    }

    # one gate contact for each run of columns on one gate net, on either
    # channel track of any of its columns
    foreach run [Runs $columns] {
        lassign $run first last net
        set group {}
        for {set c $first} {$c <= $last} {incr c} {
            set x [Centre [lindex $gates $c] [lindex $columns $c]]
            foreach t $channel {
                lappend group [route::id gate $x $t]
            }
        }
        dict lappend terminals $net $group
    }

    # Two Metal2 crossings for each signal pin, reserved before routing.
    # A choice that leaves a net unroutable is dropped and the next tried.
    set pins [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    set skip {}
    for {set attempt 0} {$attempt < $attempts} {incr attempt} {
        set reserved [Reserve $pins $terminals $fixed $xs $tracks $channel $skip]
        set all_fixed $fixed
        set all_terminals $terminals
        dict for {net group} $reserved {
            foreach name [lindex $group 0] {
                dict set all_fixed $name $net
            }
            foreach name [lindex $group 1] {
                dict set all_fixed $name $net
            }
            dict set all_terminals $net [linsert [dict get $all_terminals $net] 0 [lindex $group 0]]
        }
        # a fixed group first, so that the tree never starts on a choice
        dict for {net groups} $all_terminals {
            set fixed_groups [lmap group $groups {if {![route::Fixed $group]} continue; set group}]
            set choices [lmap group $groups {if {[route::Fixed $group]} continue; set group}]
            dict set all_terminals $net [concat $fixed_groups $choices]
        }
        if {![catch {route::run $all_fixed $all_terminals} result]} {
            dict set result pins $reserved
            return $result
        }
        set message $result
        set bumped 0
        foreach net $pins {
            if {[regexp "\\m$net\\M" $message]} {
                dict incr skip $net
                set bumped 1
            }
        }
        if {!$bumped} {
            # move the pin whose crossings lie nearest the failing nets
            set best ""
            foreach net [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $message] {
                if {![dict exists $terminals $net]} continue
                set xs_net [lmap g [dict get $terminals $net] {lindex $route::node([lindex $g 0]) 1}]
                dict for {pin group} $reserved {
                    set px [lindex $route::node([lindex $group 0 0]) 1]
                    foreach x $xs_net {
                        set d [expr {abs($x - $px)}]
                        if {$best eq "" || $d < [lindex $best 1]} {
                            set best [list $pin $d]
                        }
                    }
                }
            }
            if {$best ne ""} {
                dict incr skip [lindex $best 0]
            }
        }
        if {![string match "*could not be routed*" $message]} break
    }
    error "$cell: $message"
}

# Metal2 runs up and down only, so every net that crosses a cut between
# columns needs a Metal1 track of its own there. Returns why a placement
# cannot route, or nothing.
proc draw::Crowded {cell columns layout} {
    lassign [Crossings $columns $layout] most at
    set tracks [llength [template::m1_tracks]]
    if {$most > $tracks} {
        return "$cell: $most nets cross the cut after column [expr {$at + 1}], more than the $tracks Metal1 tracks"
    }
    return ""
}

# The most nets that cross one cut between neighbouring columns, and the
# column before that cut. A net crosses a cut when it has a contact or a
# gate on each side of it.
proc draw::Crossings {columns layout} {
    set gates [dict get $layout gates]
    set spans {}
    foreach contact [dict get $layout contacts] {
        lassign $contact band net x
        if {$net in {VDD VSS}} continue
        dict lappend spans $net $x
    }
    for {set c 0} {$c < [llength $columns]} {incr c} {
        dict lappend spans [ColumnGate [lindex $columns $c]] [Centre [lindex $gates $c] [lindex $columns $c]]
    }
    set most 0
    set at 0
    for {set c 0} {$c + 1 < [llength $columns]} {incr c} {
        set cut [expr {([lindex $gates $c] + [lindex $gates [expr {$c + 1}]]) / 2}]
        set count 0
        dict for {net xs} $spans {
            if {[tcl::mathfunc::min {*}$xs] < $cut && [tcl::mathfunc::max {*}$xs] > $cut} {
                incr count
            }
        }
        if {$count > $most} {
            set most $count
            set at $c
        }
    }
    return [list $most $at]
}

# Neighbouring columns on one gate net share a poly bar and one contact:
# {first last net} for each run
proc draw::Runs {columns} {
    set runs {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set net [ColumnGate [lindex $columns $c]]
        if {[llength $runs] && [lindex $runs end 2] eq $net && [lindex $runs end 1] == $c - 1} {
            lset runs end 1 $c
        } else {
            lappend runs [list $c $c $net]
        }
    }
    return $runs
}

# Channel length of a column in nm, and the x of its middle
proc draw::Length {column} {
    foreach band {n p} {
        set item [dict get $column $band]
        if {$item ne ""} {
            return [nm [dict get [lindex $item 0] l]]
        }
    }
    error "an empty column"
}

proc draw::Centre {x column} {
    return [expr {$x + [Length $column] / 2 / 5 * 5}]
}

proc draw::ColumnGate {column} {
    foreach band {n p} {
        set item [dict get $column $band]
        if {$item ne ""} {
            return [dict get [lindex $item 0] gate]
        }
    }
    error "an empty column"
}

# Pin crossings: for each pin, a pair of grid points on Metal2 tracks (two
# along a Metal1 track, or two tracks on one Metal2 column) whose Metal1 can
# be reached from the pin's terminals, nearest first. The via and Metal2
# above each point are held too, so that no other net's Metal2 keeps the
# block's router from dropping a via there. Returns a dict of pin and
# {nodes held}.
proc draw::Reserve {pins terminals fixed xs tracks channel skip} {
    set m2 {}
    dict for {x kinds} $xs {
        if {"m2" in $kinds} {
            lappend m2 $x
        }
    }
    set m2 [lsort -integer $m2]
    set xlist [lsort -integer [dict keys $xs]]
    set taken $fixed
    set reserved {}
    set near {}
    dict for {net groups} $terminals {
        foreach group $groups {
            foreach name $group {
                dict set near $name $net
                foreach next [lmap {other cost} $route::adjacent($name) {set other}] {
                    dict set near $next $net
                }
            }
        }
    }
    foreach pin $pins {
        if {![dict exists $terminals $pin]} {
            error "port $pin has no device terminal"
        }
        set centre 0.0
        set count 0
        foreach group [dict get $terminals $pin] {
            foreach name $group {
                lassign $route::node($name) kind x t
                set centre [expr {$centre + $x}]
                set level($count) $t
                incr count
            }
        }
        set centre [expr {$centre / $count}]
        set candidates {}
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            for {set i 0} {$i < [llength $m2]} {incr i} {
                set xa [lindex $m2 $i]
                set pairs {}
                if {$i + 1 < [llength $m2]} {
                    set xb [lindex $m2 [expr {$i + 1}]]
                    set nodes {}
                    foreach x $xlist {
                        if {$x >= $xa && $x <= $xb} {
                            lappend nodes [route::id m1 $x $t]
                        }
                    }
                    lappend pairs $nodes [list [route::id via $xa $t] [route::id via $xb $t] \
                        [route::id m2 $xa $t] [route::id m2 $xb $t]]
                }
                if {$t + 1 < [llength $tracks]} {
                    lappend pairs [list [route::id m1 $xa $t] [route::id m1 $xa [expr {$t + 1}]]] \
                        [list [route::id via $xa $t] [route::id via $xa [expr {$t + 1}]] \
                        [route::id m2 $xa $t] [route::id m2 $xa [expr {$t + 1}]]]
                }
                foreach {nodes vias} $pairs {
                    if {[Blocked [concat $nodes $vias] $taken $pin]} continue
                    set mid [expr {([lindex $route::node([lindex $nodes 0]) 1] + [lindex $route::node([lindex $nodes end]) 1]) / 2.0}]
                    # the channel and other nets' terminals are kept free where we can
                    set crowding 0
                    foreach name [concat $nodes $vias] {
                        if {[lindex $route::node($name) 2] in $channel} {
                            incr crowding 2
                        }
                        foreach other [concat $name $route::conflicts($name)] {
                            if {[dict exists $near $other] && [dict get $near $other] ne $pin} {
                                incr crowding
                                break
                            }
                        }
                    }
                    lappend candidates [list [expr {abs($mid - $centre) + 1000 * $crowding}] $nodes $vias]
                }
            }
        }
        set candidates [lsort -real -index 0 $candidates]
        set pick [expr {[dict exists $skip $pin] ? [dict get $skip $pin] : 0}]
        set chosen ""
        foreach candidate $candidates {
            lassign $candidate - nodes vias
            set trial $taken
            foreach name [concat $nodes $vias] {
                dict set trial $name $pin
            }
            # the pin must still reach its own terminals, and leave every
            # other net able to reach its own
            set fine [route::reachable $pin [linsert [dict get $terminals $pin] 0 $nodes] $trial]
            dict for {net groups} $terminals {
                if {!$fine} break
                if {$net eq $pin || [llength $groups] < 2} continue
                set fine [route::reachable $net $groups $trial]
            }
            if {!$fine} continue
            if {$pick == 0} {
                set chosen $candidate
                break
            }
            incr pick -1
        }
        if {$chosen eq ""} {
            error "port $pin: no free pair of Metal2 crossings"
        }
        lassign $chosen - nodes vias
        dict set reserved $pin [list $nodes $vias]
        foreach name [concat $nodes $vias] {
            dict set taken $name $pin
        }
    }
    return $reserved
}

# True when a node or one it conflicts with belongs to another net
proc draw::Blocked {names taken net} {
    foreach name $names {
        foreach other [concat $name $route::conflicts($name)] {
            if {[dict exists $taken $other] && [dict get $taken $other] ne $net} {
                return 1
            }
        }
    }
    return 0
}

# Shapes of the routed cell: strips, gate contacts, poly, wires and vias
proc draw::draw_routes {columns layout result} {
    set tracks [lmap y [template::m1_tracks] {nm $y}]
    set half [expr {[R M1.a] / 2}]
    set gates [dict get $layout gates]

    # contacts and their strips
    foreach contact [dict get $layout contacts] {
        lassign $contact band net x y0 y1
        lassign [Strip $contact] low high
        shape [expr {$band eq "n" ? "ndc" : "pdc"}] $x $y0 [expr {$x + [R Cnt.a]}] $y1 $net
        shape m1 [expr {$x - [R M1.c1]}] $y0 [expr {$x + [R Cnt.a] + [R M1.c1]}] $y1 $net
        shape m1 $x $low [expr {$x + [R Cnt.a]}] $high $net
    }

    # gate contacts chosen by the router
    set chosen {}
    dict for {net route} $result {
        if {$net eq "pins"} continue
        foreach name [dict get $route nodes] {
            lassign $route::node($name) kind x t y
            if {$kind eq "gate"} {
                dict set chosen $x [list $net $y]
            }
        }
    }

    # poly: each column from below its lowest finger to above its highest,
    # stretched to its run's bar and contact
    set pad [expr {[R Cnt.a] / 2 + [R Cnt.d]}]
    set cut [expr {[R Cnt.a] / 2}]
    foreach run [Runs $columns] {
        lassign $run first last net
        set contact ""
        for {set c $first} {$c <= $last} {incr c} {
            set xc [Centre [lindex $gates $c] [lindex $columns $c]]
            if {[dict exists $chosen $xc]} {
                set contact [list $xc [lindex [dict get $chosen $xc] 1]]
            }
        }
        if {$contact eq ""} {
            error "gate $net of columns [expr {$first + 1}] to [expr {$last + 1}] got no contact"
        }
        lassign $contact xc y
        for {set c $first} {$c <= $last} {incr c} {
            set column [lindex $columns $c]
            set x0 [lindex $gates $c]
            set x1 [expr {$x0 + [Length $column]}]
            set span {}
            foreach piece [dict get $layout pieces] {
                lassign $piece band px0 px1 py0 py1
                if {$px0 <= $x0 && $px1 >= $x1 && [dict get $column $band] ne ""} {
                    lappend span $py0 $py1
                }
            }
            set low [expr {min([tcl::mathfunc::min {*}$span] - [R Gat.c], $y - $pad)}]
            set high [expr {max([tcl::mathfunc::max {*}$span] + [R Gat.c], $y + $pad)}]
            shape poly $x0 $low $x1 $high $net
        }
        if {$last > $first} {
            shape poly [lindex $gates $first] [expr {$y - $pad}] \
                [expr {[lindex $gates $last] + [Length [lindex $columns $last]]}] [expr {$y + $pad}] $net
        }
        shape poly [expr {$xc - $pad}] [expr {$y - $pad}] [expr {$xc + $pad}] [expr {$y + $pad}] $net
        shape pc [expr {$xc - $cut}] [expr {$y - $cut}] [expr {$xc + $cut}] [expr {$y + $cut}] $net
        set cap [expr {$cut + [R M1.c1]}]
        shape m1 [expr {$xc - $cap}] [expr {$y - $cut}] [expr {$xc + $cap}] [expr {$y + $cut}] $net
    }

    # wires, vias and pin crossings
    set via [expr {[R V1.a] / 2 + [R Vn.c]}]
    set m1_pad_x [expr {[R V1.a] / 2 + [R V1.c1]}]
    set m1_pad_y [expr {[R V1.a] / 2 + [R V1.c]}]
    set m2_half [expr {[R M2.a] / 2}]
    set m2_cap [expr {[R V1.a] / 2 + [R Vn.c1]}]
    set shortest [expr {int(ceil([rules::get M2.d] / [rules::get M2.a] * 1000))}]
    set m2_reach [round_up [expr {max($m2_cap, ($shortest - [lindex $tracks 1] + [lindex $tracks 0] + 1) / 2)}] 5]
    set vias {}
    dict for {net route} $result {
        if {$net eq "pins"} continue
        foreach edge [dict get $route edges] {
            lassign $edge a b
            lassign $route::node($a) kind_a xa ta ya
            lassign $route::node($b) kind_b xb tb yb
            set pair [lsort [list $kind_a $kind_b]]
            if {$pair eq {m1 m1}} {
                shape m1 [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
                    [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}] $net
            } elseif {$pair eq {m2 m2}} {
                shape m2 [expr {$xa - $m2_half}] [expr {min($ya, $yb) - $m2_reach}] \
                    [expr {$xa + $m2_half}] [expr {max($ya, $yb) + $m2_reach}] $net
            } elseif {$pair eq {m1 via}} {
                dict lappend vias $net [list $xa $ya]
            }
        }
    }

    # Two vias of one net on one track closer than Via1 spacing become one,
    # with a Metal2 bar to the Metal2 of the other
    set apart [expr {2 * $via + [R V1.b] - 2 * [R Vn.c]}]
    dict for {net places} $vias {
        set kept {}
        foreach place [lsort -integer -index 0 [lsort -unique $places]] {
            lassign $place x y
            set near ""
            foreach other $kept {
                if {[lindex $other 1] == $y && abs([lindex $other 0] - $x) < $apart} {
                    set near $other
                }
            }
            if {$near ne ""} {
                set x0 [expr {min($x, [lindex $near 0])}]
                set x1 [expr {max($x, [lindex $near 0])}]
                shape m2 [expr {$x0 - $m2_half}] [expr {$y - $m2_cap}] [expr {$x1 + $m2_half}] [expr {$y + $m2_cap}] $net
                continue
            }
            lappend kept $place
            shape v1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}] $net
            shape m1 [expr {$x - $m1_pad_x}] [expr {$y - $m1_pad_y}] [expr {$x + $m1_pad_x}] [expr {$y + $m1_pad_y}] $net
            shape m2 [expr {$x - $m2_half}] [expr {$y - $m2_cap}] [expr {$x + $m2_half}] [expr {$y + $m2_cap}] $net
        }
    }
    dict for {net crossing} [dict get $result pins] {
        set nodes [lindex $crossing 0]
        lassign $route::node([lindex $nodes 0]) - xa - ya
        lassign $route::node([lindex $nodes end]) - xb - yb
        shape m1 [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}] $net
    }
}

# True when the gap between two shapes of one net is covered by that net
proc draw::GapFilled {a b} {
    variable shapes
    lassign $a layer ax0 ay0 ax1 ay1 net
    lassign $b - bx0 by0 bx1 by1
    set x0 [expr {min($ax1, $bx1)}]
    set x1 [expr {max($ax0, $bx0)}]
    set y0 [expr {min($ay1, $by1)}]
    set y1 [expr {max($ay0, $by0)}]
    if {max($ay0, $by0) < min($ay1, $by1)} {
        set y0 [expr {max($ay0, $by0)}]
        set y1 [expr {min($ay1, $by1)}]
    } elseif {max($ax0, $bx0) < min($ax1, $bx1)} {
        set x0 [expr {max($ax0, $bx0)}]
        set x1 [expr {min($ax1, $bx1)}]
    }
    set pieces {}
    foreach item [lsearch -all -inline -index 0 -exact $shapes $layer] {
        lassign $item - sx0 sy0 sx1 sy1 snet
        if {$snet ne $net} continue
        set cx0 [expr {max($x0, $sx0)}]
        set cy0 [expr {max($y0, $sy0)}]
        set cx1 [expr {min($x1, $sx1)}]
        set cy1 [expr {min($y1, $sy1)}]
        if {$cx1 > $cx0 && $cy1 > $cy0} {
            lappend pieces [list $layer $cx0 $cy0 $cx1 $cy1]
        }
    }
    return [expr {[Area $pieces] == ($x1 - $x0) * ($y1 - $y0)}]
}

# Two shapes of one net closer than the spacing and not touching leave a
# notch; it is filled where the fill stays clear of other nets
proc draw::fill_notches {cell} {
    variable shapes
    foreach {layer rule} {m1 M1.b m2 M2.b} {
        set space [R $rule]
        set found 1
        for {set round 0} {$found && $round < 400} {incr round} {
            set found 0
            set mine [lsearch -all -inline -index 0 -exact $shapes $layer]
            set count [llength $mine]
            for {set i 0} {$i < $count && !$found} {incr i} {
                lassign [lindex $mine $i] - ax0 ay0 ax1 ay1 net
                for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                    lassign [lindex $mine $j] - bx0 by0 bx1 by1 other
                    if {$other ne $net} continue
                    if {[Touch [lindex $mine $i] [lindex $mine $j]]} continue
                    set gap [distance $ax0 $ay0 $ax1 $ay1 $bx0 $by0 $bx1 $by1]
                    if {$gap >= $space} continue
                    if {[GapFilled [lindex $mine $i] [lindex $mine $j]]} continue
                    if {max($ay0, $by0) < min($ay1, $by1)} {
                        set fill [list $layer [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] \
                            [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] $net]
                    } elseif {max($ax0, $bx0) < min($ax1, $bx1)} {
                        set fill [list $layer [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] \
                            [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] $net]
                    } else {
                        # a corner: a bar as wide as the layer's wire joins them
                        set wide [expr {$layer eq "m2" ? [R M2.a] : [R M1.a]}]
                        if {$ay1 < $by0} {
                            set fill [list $layer [expr {min($ax0, $bx0)}] [expr {$ay1 - $wide}] \
                                [expr {max($ax1, $bx1)}] [expr {$by0 + $wide}] $net]
                        } else {
                            set fill [list $layer [expr {min($ax0, $bx0)}] [expr {$by1 - $wide}] \
                                [expr {max($ax1, $bx1)}] [expr {$ay0 + $wide}] $net]
                        }
                    }
                    lassign $fill - fx0 fy0 fx1 fy1
                    if {$fx1 - $fx0 < 5 || $fy1 - $fy0 < 5} {
                        error "$cell: $layer of $net leaves a thin notch at [list $ax0 $ay0 $ax1 $ay1]"
                    }
                    if {![clear_of [list $fill] $layer]} {
                        error "$cell: $layer notch of $net at [list $fx0 $fy0 $fx1 $fy1] cannot be filled"
                    }
                    shape {*}$fill
                    set found 1
                    break
                }
            }
        }
    }
}

# Metal1 and Metal2 pieces under the minimum area grow along their track
proc draw::fill_area {cell width} {
    variable shapes
    foreach {layer rule} {m1 M1.d m2 M2.d} {
        set least [expr {[rules::get $rule] * 1000000}]
        foreach piece [Pieces $layer] {
            set items [lmap i $piece {lindex $shapes $i}]
            if {[Area $items] >= $least} continue
            set best ""
            foreach item $items {
                lassign $item - x0 y0 x1 y1
                if {$best eq "" || ($x1 - $x0) * ($y1 - $y0) > [lindex $best 0]} {
                    set best [list [expr {($x1 - $x0) * ($y1 - $y0)}] $item]
                }
            }
            lassign [lindex $best 1] - x0 y0 x1 y1 net
            set horizontal [expr {$x1 - $x0 >= $y1 - $y0}]
            set grown ""
            # grow along the longer side, both ways, then one way, in 10 nm steps
            for {set extra 10} {$extra <= 1000 && $grown eq ""} {incr extra 10} {
                if {$horizontal} {
                    set trials [list [list $layer [expr {$x0 - $extra / 2 / 5 * 5}] $y0 [expr {$x1 + $extra / 2 / 5 * 5}] $y1 $net] \
                        [list $layer [expr {$x0 - $extra}] $y0 $x1 $y1 $net] [list $layer $x0 $y0 [expr {$x1 + $extra}] $y1 $net]]
                } else {
                    set trials [list [list $layer $x0 [expr {$y0 - $extra / 2 / 5 * 5}] $x1 [expr {$y1 + $extra / 2 / 5 * 5}] $net] \
                        [list $layer $x0 [expr {$y0 - $extra}] $x1 $y1 $net] [list $layer $x0 $y0 $x1 [expr {$y1 + $extra}] $net]]
                }
                set fits 0
                foreach trial $trials {
                    lassign $trial - tx0 ty0 tx1 ty1
                    if {$tx0 < [R M1.b] / 2 || $tx1 > $width - [R M1.b] / 2} continue
                    if {$ty0 < [T rail_width] / 2 + [R M1.b] || $ty1 > [T height] - [T rail_width] / 2 - [R M1.b]} continue
                    if {![clear_of [list $trial] $layer]} continue
                    set fits 1
                    if {[Area [concat $items [list $trial]]] >= $least} {
                        set grown $trial
                        break
                    }
                }
                if {!$fits} break
            }
            if {$grown eq ""} {
                error "$cell: $layer of net $net is under $rule and cannot grow"
            }
            shape {*}$grown
        }
    }
}

# Connected pieces of one layer, as lists of shape indices
proc draw::Pieces {layer} {
    variable shapes
    set indices [lsearch -all -exact -index 0 $shapes $layer]
    set parent {}
    foreach i $indices {
        dict set parent $i $i
    }
    foreach i $indices {
        foreach j $indices {
            if {$j <= $i} continue
            if {[Touch [lindex $shapes $i] [lindex $shapes $j]]} {
                Join parent $i $j
            }
        }
    }
    set groups {}
    foreach i $indices {
        dict lappend groups [Root parent $i] $i
    }
    return [dict values $groups]
}

proc draw::Touch {a b} {
    lassign $a - ax0 ay0 ax1 ay1
    lassign $b - bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1 \
        && ($ax0 < $bx1 && $bx0 < $ax1 || $ay0 < $by1 && $by0 < $ay1)}]
}

proc draw::Root {parentName i} {
    upvar 1 $parentName parent
    while {[dict get $parent $i] != $i} {
        set i [dict get $parent $i]
    }
    return $i
}

proc draw::Join {parentName i j} {
    upvar 1 $parentName parent
    set a [Root parent $i]
    set b [Root parent $j]
    if {$a != $b} {
        dict set parent $b $a
    }
}

# Area of a union of rectangles, by compressed coordinates
proc draw::Area {items} {
    set xs {}
    set ys {}
    foreach item $items {
        lassign $item - x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set area 0
    for {set i 0} {$i + 1 < [llength $xs]} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs $i+1]
        for {set j 0} {$j + 1 < [llength $ys]} {incr j} {
            set ya [lindex $ys $j]
            set yb [lindex $ys $j+1]
            foreach item $items {
                lassign $item - x0 y0 x1 y1
                if {$x0 <= $xa && $x1 >= $xb && $y0 <= $ya && $y1 >= $yb} {
                    incr area [expr {($xb - $xa) * ($yb - $ya)}]
                    break
                }
            }
        }
    }
    return $area
}

# True when no shape of the trial comes within spacing of another net's
# shape on its layer
proc draw::clear_of {trial {layer m1}} {
    variable shapes
    set space [expr {$layer eq "m2" ? [R M2.b] : [R M1.b]}]
    foreach item $trial {
        lassign $item tlayer x0 y0 x1 y1 net
        foreach other [lsearch -all -inline -index 0 -exact $shapes $tlayer] {
            lassign $other - ox0 oy0 ox1 oy1 onet
            if {$onet eq $net} continue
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

# Opens and shorts on the shape list, and spacing between nets on each
# conducting layer. Contacts join the layers they sit between; diffusion
# joins nothing, since a transistor lies between its pieces.
proc draw::check {cell ports} {
    variable shapes
    set spacing [dict create m1 [R M1.b] m2 [R M2.b] poly [R Gat.b] v1 [expr {[R V1.b] - 2 * [R Vn.c]}]]
    set joins {ndc {m1} pdc {m1} pc {m1 poly} v1 {m1 m2}}
    set count [llength $shapes]
    set parent {}
    set netted {}
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $shapes $i]
        set layer [lindex $item 0]
        if {$layer in {m1 m2 poly ndc pdc pc v1}} {
            if {[lindex $item 5] eq ""} {
                error "$cell: a $layer shape has no net"
            }
            dict set parent $i $i
            lappend netted $i
        }
    }
    foreach i $netted {
        set a [lindex $shapes $i]
        set layer_a [lindex $a 0]
        foreach j $netted {
            if {$j <= $i} continue
            set b [lindex $shapes $j]
            set layer_b [lindex $b 0]
            set same [expr {$layer_a eq $layer_b}]
            set joined [expr {$same || ([dict exists $joins $layer_a] && $layer_b in [dict get $joins $layer_a])
                || ([dict exists $joins $layer_b] && $layer_a in [dict get $joins $layer_b])}]
            if {!$joined} continue
            if {[Touch $a $b]} {
                if {[lindex $a 5] ne [lindex $b 5]} {
                    error "$cell: short between [lindex $a 5] and [lindex $b 5] on $layer_a/$layer_b at [lrange $a 1 4]"
                }
                Join parent $i $j
            } elseif {$same && [dict exists $spacing $layer_a]} {
                if {[distance {*}[lrange $a 1 4] {*}[lrange $b 1 4]] < [dict get $spacing $layer_a]
                        && ([lindex $a 5] ne [lindex $b 5] || ![GapFilled $a $b])} {
                    error "$cell: $layer_a of [lindex $a 5] and [lindex $b 5] closer than its spacing at [lrange $a 1 4] and [lrange $b 1 4]"
                }
            }
        }
    }
    set pieces {}
    foreach i $netted {
        set net [lindex $shapes $i 5]
        set root [Root parent $i]
        if {![dict exists $pieces $net] || $root ni [dict get $pieces $net]} {
            dict lappend pieces $net $root
        }
    }
    dict for {net roots} $pieces {
        if {[llength $roots] > 1} {
            error "$cell: net $net is open, in [llength $roots] pieces"
        }
    }
    foreach port $ports {
        if {![dict exists $pieces $port]} {
            error "$cell: port $port has no shape"
        }
    }
}

# Labels on each pin's first crossing; the crossings of every pin are kept
# as {x y} points for the tests
proc draw::pin_labels {cell ports crossings} {
    variable points {}
    foreach port $ports {
        if {$port in {VDD VSS}} continue
        set nodes [lindex [dict get $crossings $port] 0]
        lassign $route::node([lindex $nodes 0]) - x - y
        label $port $x $y
        foreach name [list [lindex $nodes 0] [lindex $nodes end]] {
            lassign $route::node($name) - x - y
            dict lappend points $port [list $x $y]
        }
    }
}

# A union of rectangles as non-overlapping rectangles: horizontal slabs
# between the distinct y edges, with equal neighbours joined upwards
proc draw::merge {rects} {
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend ys $y0 $y1
    }
    set ys [lsort -integer -unique $ys]
    set slabs {}
    for {set j 0} {$j + 1 < [llength $ys]} {incr j} {
        set ya [lindex $ys $j]
        set yb [lindex $ys $j+1]
        set spans {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$y0 <= $ya && $y1 >= $yb} {
                lappend spans [list $x0 $x1]
            }
        }
        set joined {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x0 x1
            if {[llength $joined] && $x0 <= [lindex $joined end 1]} {
                lset joined end 1 [expr {max([lindex $joined end 1], $x1)}]
            } else {
                lappend joined [list $x0 $x1]
            }
        }
        foreach span $joined {
            lappend slabs [list [lindex $span 0] $ya [lindex $span 1] $yb]
        }
    }
    set merged {}
    foreach slab $slabs {
        lassign $slab x0 y0 x1 y1
        set found -1
        for {set i 0} {$i < [llength $merged]} {incr i} {
            lassign [lindex $merged $i] mx0 my0 mx1 my1
            if {$mx0 == $x0 && $mx1 == $x1 && $my1 == $y0} {
                set found $i
                break
            }
        }
        if {$found >= 0} {
            lset merged $found 3 $y1
        } else {
            lappend merged $slab
        }
    }
    return $merged
}
