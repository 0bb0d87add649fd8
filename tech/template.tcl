# camux8t row template, in um

namespace eval template {
    variable value {
        site            camux8t
        tracks          8
        height          3.36
        site_width      0.48
        rail_width      0.26
        m1_track_pitch  0.42
        m2_track_offset 0.24
        m2_track_pitch  0.48
        nwell_y         1.40
        psd_y           1.40
        diff_bottom     0.27
        diff_top        3.06
    }
}

proc template::get {name} {
    variable value
    if {![dict exists $value $name]} {
        error "template has no value named $name"
    }
    return [dict get $value $name]
}

# Metal1 and Metal2 pin tracks
proc template::m1_tracks {} {
    set tracks {}
    for {set k 1} {$k < [get tracks]} {incr k} {
        lappend tracks [expr {$k * [get m1_track_pitch]}]
    }
    return $tracks
}

proc template::m2_tracks {width} {
    set tracks {}
    for {set x [get m2_track_offset]} {$x < $width} {set x [expr {$x + [get m2_track_pitch]}]} {
        lappend tracks [expr {round($x * 1000) / 1000.0}]
    }
    return $tracks
}

# Every point of a row lies within half this pitch of a tap, so no Activ is
# further than LU.a or LU.b from a tie.
proc template::tap_pitch {} {
    set reach [expr {min([rules::get LU.a], [rules::get LU.b])}]
    set sites [expr {int(floor(2.0 * $reach / [get site_width]))}]
    return [expr {round($sites * [get site_width] * 1000) / 1000.0}]
}

# n and p device bands
proc template::n_band {} {
    set top [expr {min([get nwell_y] - [rules::get NW.d], [get psd_y] - [rules::get pSD.d])}]
    return [list [get diff_bottom] [snap $top -1]]
}

proc template::p_band {} {
    set bottom [expr {max([get nwell_y] + [rules::get NW.c], [get psd_y] + [rules::get pSD.c])}]
    return [list [snap $bottom 1] [get diff_top]]
}

# snap to the 5 nm grid
proc template::snap {value direction} {
    set grid 0.005
    set steps [expr {$value / $grid}]
    if {$direction > 0} {
        set steps [expr {ceil($steps - 1e-6)}]
    } elseif {$direction < 0} {
        set steps [expr {floor($steps + 1e-6)}]
    } else {
        set steps [expr {round($steps)}]
    }
    return [expr {round($steps) * 5 / 1000.0}]
}

# Values given as arguments replace the template's for this check only.
proc template::check {args} {
    variable value
    set saved $value
    set value [dict merge $value $args]
    set problems {}
    try {
        set problems [Check]
    } finally {
        set value $saved
    }
    return $problems
}

proc template::Check {} {
    set problems {}
    set eps 1e-6
    set height [get height]
    set rail [get rail_width]
    set pitch [get m1_track_pitch]

    # LEF pitches
    if {abs($height - [get tracks] * $pitch) > $eps} {
        lappend problems "height $height is not [get tracks] Metal1 tracks of $pitch"
    }
    if {abs($pitch - [rules::pitch Metal1]) > $eps} {
        lappend problems "Metal1 track pitch $pitch differs from the LEF pitch [rules::pitch Metal1]"
    }
    if {abs([get m2_track_pitch] - [rules::pitch Metal2]) > $eps} {
        lappend problems "Metal2 track pitch differs from the LEF pitch [rules::pitch Metal2]"
    }
    if {abs([get site_width] - [get m2_track_pitch]) > $eps} {
        lappend problems "site width [get site_width] is not one Metal2 pitch"
    }

    # rail to track 1 wire
    set rail_edge [expr {$rail / 2.0}]
    set wire [rules::get M1.a]
    set gap [expr {$pitch - $wire / 2.0 - $rail_edge}]
    set space [rules::get M1.b]
    if {$rail > [rules::get M1.e_w] + $eps} {
        set space [expr {max($space, [rules::get M1.e])}]
        set reason "M1.e, rail wider than [rules::get M1.e_w]"
    } else {
        set reason "M1.b"
    }
    if {$gap < $space - $eps} {
        lappend problems "track 1 wire is [format %.3f $gap] from the rail, under $space ($reason)"
    }

    # A Via1 pad on track 1 or 7 lies along the track, so only V1.c of its
    # enclosure reaches towards the rail.
    set pad [expr {[rules::get V1.a] / 2.0 + [rules::get V1.c]}]
    foreach track [list $pitch [expr {$height - $pitch}]] {
        set near [expr {min(abs($track - 0), abs($track - $height))}]
        set gap [expr {$near - $pad - $rail_edge}]
        if {$gap < [rules::get M1.b] - $eps} {
            lappend problems "Via1 pad on track at $track is [format %.3f $gap] from the rail, under M1.b [rules::get M1.b]"
        }
    }

    # device bands and wells
    lassign [n_band] n_bottom n_top
    lassign [p_band] p_bottom p_top
    if {$n_top - $n_bottom < [rules::get Act.a] - $eps} {
        lappend problems "n band $n_bottom to $n_top is narrower than Act.a"
    }
    if {$p_top - $p_bottom < [rules::get Act.a] - $eps} {
        lappend problems "p band $p_bottom to $p_top is narrower than Act.a"
    }
    if {$height - [get nwell_y] < [rules::get NW.a] - $eps} {
        lappend problems "NWell from [get nwell_y] to the top is narrower than NW.a"
    }
    if {$height - [get psd_y] < [rules::get pSD.a] - $eps} {
        lappend problems "pSD from [get psd_y] to the top is narrower than pSD.a"
    }

    # mirrored rows across the rails
    foreach {edge distance} [list VSS [get diff_bottom] VDD [expr {$height - [get diff_top]}]] {
        if {2 * ($distance - [rules::get Gat.c]) < [rules::get Gat.b] - $eps} {
            lappend problems "gate ends in mirrored rows closer than Gat.b across the $edge rail"
        }
    }
    if {2 * [get diff_bottom] < [rules::get Act.b] - $eps} {
        lappend problems "diffusion in mirrored rows closer than Act.b across the VSS rail"
    }
    if {2 * ($height - [get diff_top]) < [rules::get Act.b] - $eps} {
        lappend problems "diffusion in mirrored rows closer than Act.b across the VDD rail"
    }

    # Magic grows pSD pSD.i around every p gate, and none of it may pass the
    # top edge, where a neighbour's pSD may have a hole for a tie
    if {[get diff_top] + [rules::get pSD.i] > $height + $eps} {
        lappend problems "pSD.i around a p gate at [get diff_top] reaches past the top edge"
    }
    return $problems
}
