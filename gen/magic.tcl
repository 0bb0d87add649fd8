# Magic side of the generator: paint, label, save, GDS and LEF

namespace eval magic_out {
    # paint order: wells, diffusion, poly, metal, then contacts on top
    variable order {nwell ndiff pdiff nsd psd poly m1 ndc pdc nsc psc pc v1 m2}
}

proc magic_out::Rect {x0 y0 x1 y1} {
    # Magic internal units are 5 nm here
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
}

# Direction of each signal pin from the cell list: input, output or tristate
proc magic_out::directions {entry} {
    set directions {}
    foreach {key direction} {inputs input outputs output tristate tristate} {
        if {[dict exists $entry $key]} {
            foreach pin [dict get $entry $key] {
                dict set directions $pin $direction
            }
        }
    }
    return $directions
}

proc magic_out::paint_cell {cell width shapes labels ports entry} {
    set directions [directions $entry]
    variable order
    units internal
    snap internal
    load $cell -silent
    select top cell
    erase *
    foreach layer $order {
        foreach item [lsearch -all -inline -index 0 -exact $shapes $layer] {
            lassign $item layer x0 y0 x1 y1
            Rect $x0 $y0 $x1 $y1
            paint $layer
        }
    }
    set hint {}
    foreach item [lsearch -all -inline -index 0 -exact $shapes psd_hint] {
        lassign $item layer x0 y0 x1 y1
        lappend hint [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    }
    # Each number goes as a word of its own. Given as one word, Magic 8.3.629
    # kept only the first rectangle in some sessions and saved none to the .mag.
    if {[llength $hint]} {
        property MASKHINTS_PSD {*}$hint
    }
    property FIXED_BBOX "0 0 [expr {$width / 5}] [expr {[draw::T height] / 5}]"

    set index 0
    foreach port $ports {
        incr index
        set place [lsearch -inline -index 0 -exact $labels $port]
        if {$place eq ""} {
            error "$cell: port $port has no label"
        }
        lassign $place net x y
        Rect $x $y $x $y
        label $port c m1
        port make $index
        switch -- $port {
            VDD { port use power; port class inout }
            VSS { port use ground; port class inout }
            default {
                port use signal
                port class [dict get $directions $port]
            }
        }
    }
}

# Count of Magic DRC errors in the whole cell
proc magic_out::drc_errors {cell} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set reasons [drc listall why]
    set count 0
    foreach {reason boxes} $reasons {
        # latch-up distance depends on the row; signoff's drc checks each
        # cell between taps, so it is left out of this cell-alone check
        if {[regexp {\((LU\.a|LU\.b)\)} $reason]} continue
        incr count [llength $boxes]
        puts stderr "$cell: Magic DRC: $reason ([llength $boxes])"
    }
    return $count
}

proc magic_out::save_cell {cell build} {
    # a path given to save would become the cell's name
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    gds write [file join $build gds $cell.gds]
}

# LEF abstract: each port's Metal1 and Metal2 as its pin, every other net's
# metal and every via as obstruction. CLASS and pin directions come from the
# cell's kind and pin lists in the cell list.
proc magic_out::write_lef {file cell width shapes ports entry} {
    set height [draw::T height]
    set site [template::get site]
    set um {apply {{value} {format %.3f [expr {$value / 1000.0}]}}}
    set classes {logic CORE tap "CORE WELLTAP" fill "CORE SPACER" tie "CORE TIEHIGH"}
    set kind [dict get $entry kind]
    if {![dict exists $classes $kind]} {
        error "$cell: no LEF class for kind $kind"
    }
    set directions [dict map {pin direction} [directions $entry] {
        dict get {input INPUT output OUTPUT tristate "OUTPUT TRISTATE"} $direction
    }]
    set layers {m1 Metal1 m2 Metal2 v1 Via1}
    set channel [open $file w]
    puts $channel "# Made by: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc gen/generate.tcl, from cells/$cell.spice"
    puts $channel "VERSION 5.8 ;"
    puts $channel "BUSBITCHARS \"\[\]\" ;"
    puts $channel "DIVIDERCHAR \"/\" ;"
    puts $channel ""
    puts $channel "MACRO $cell"
    puts $channel "  CLASS [dict get $classes $kind] ;"
    puts $channel "  ORIGIN 0 0 ;"
    puts $channel "  FOREIGN $cell 0 0 ;"
    puts $channel "  SIZE [{*}$um $width] BY [{*}$um $height] ;"
    puts $channel "  SYMMETRY X Y ;"
    puts $channel "  SITE $site ;"
    foreach port $ports {
        puts $channel "  PIN $port"
        switch -- $port {
            VDD { puts $channel "    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;" }
            VSS { puts $channel "    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;" }
            default {
                if {![dict exists $directions $port]} {
                    error "$cell: port $port is no pin of the cell list"
                }
                puts $channel "    DIRECTION [dict get $directions $port] ;"
                puts $channel "    USE SIGNAL ;"
            }
        }
        puts $channel "    PORT"
        foreach layer {m1 m2} {
            set rects {}
            foreach item [lsearch -all -inline -index 0 -exact $shapes $layer] {
                if {[lindex $item 5] eq $port} {
                    lappend rects [lrange $item 1 4]
                }
            }
            if {![llength $rects]} continue
            puts $channel "      LAYER [dict get $layers $layer] ;"
            foreach rect [draw::merge $rects] {
                lassign $rect x0 y0 x1 y1
                puts $channel "        RECT [{*}$um $x0] [{*}$um $y0] [{*}$um $x1] [{*}$um $y1] ;"
            }
        }
        puts $channel "    END"
        puts $channel "  END $port"
    }
    set obstructions {}
    foreach layer {m1 v1 m2} {
        set rects {}
        foreach item [lsearch -all -inline -index 0 -exact $shapes $layer] {
            if {$layer eq "v1" || [lindex $item 5] ni $ports} {
                lappend rects [lrange $item 1 4]
            }
        }
        if {[llength $rects]} {
            lappend obstructions $layer [draw::merge $rects]
        }
    }
    if {[llength $obstructions]} {
        puts $channel "  OBS"
        foreach {layer rects} $obstructions {
            puts $channel "    LAYER [dict get $layers $layer] ;"
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                puts $channel "      RECT [{*}$um $x0] [{*}$um $y0] [{*}$um $x1] [{*}$um $y1] ;"
            }
        }
        puts $channel "  END"
    }
    puts $channel "END $cell"
    puts $channel ""
    puts $channel "END LIBRARY"
    close $channel
}

proc magic_out::write_site_lef {file} {
    set um {apply {{value} {format %.3f $value}}}
    set channel [open $file w]
    puts $channel "# Made by: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc gen/generate.tcl, from tech/template.tcl"
    puts $channel "VERSION 5.8 ;"
    puts $channel ""
    puts $channel "SITE [template::get site]"
    puts $channel "  CLASS CORE ;"
    puts $channel "  SYMMETRY Y ;"
    puts $channel "  SIZE [{*}$um [template::get site_width]] BY [{*}$um [template::get height]] ;"
    puts $channel "END [template::get site]"
    puts $channel ""
    puts $channel "END LIBRARY"
    close $channel
}
