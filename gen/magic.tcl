# Magic side of the generator: paint, label, save, GDS and LEF

namespace eval magic_out {
    # paint order: wells, diffusion, poly, metal, then contacts on top
    variable order {nwell ndiff pdiff nsd psd poly m1 ndc pdc nsc psc pc v1 m2}
}

proc magic_out::Rect {x0 y0 x1 y1} {
    # Magic internal units are 5 nm here
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
}

proc magic_out::paint_cell {cell width shapes labels ports directions} {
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
    if {[llength $hint]} {
        property MASKHINTS_PSD $hint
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

# LEF abstract: pins are each port's Metal1, the rest of the Metal1 is OBS
proc magic_out::write_lef {file cell width shapes ports directions} {
    set height [draw::T height]
    set site [template::get site]
    set um {apply {{value} {format %.3f [expr {$value / 1000.0}]}}}
    set channel [open $file w]
    puts $channel "# Made by: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc gen/generate.tcl, from cells/$cell.spice"
    puts $channel "VERSION 5.8 ;"
    puts $channel "BUSBITCHARS \"\[\]\" ;"
    puts $channel "DIVIDERCHAR \"/\" ;"
    puts $channel ""
    puts $channel "MACRO $cell"
    puts $channel "  CLASS [expr {[string match *tap* $cell] ? "CORE WELLTAP" : ([string match *fill* $cell] ? "CORE SPACER" : "CORE")}] ;"
    puts $channel "  ORIGIN 0 0 ;"
    puts $channel "  FOREIGN $cell 0 0 ;"
    puts $channel "  SIZE [{*}$um $width] BY [{*}$um $height] ;"
    puts $channel "  SYMMETRY X Y ;"
    puts $channel "  SITE $site ;"
    set metal [lsearch -all -inline -index 0 -exact $shapes m1]
    foreach port $ports {
        puts $channel "  PIN $port"
        switch -- $port {
            VDD { puts $channel "    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;" }
            VSS { puts $channel "    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;" }
            default {
                puts $channel "    DIRECTION [string toupper [dict get $directions $port]] ;"
                puts $channel "    USE SIGNAL ;"
            }
        }
        puts $channel "    PORT"
        puts $channel "      LAYER Metal1 ;"
        foreach item [lsearch -all -inline -index 5 -exact $metal $port] {
            lassign $item layer x0 y0 x1 y1
            puts $channel "        RECT [{*}$um $x0] [{*}$um $y0] [{*}$um $x1] [{*}$um $y1] ;"
        }
        puts $channel "    END"
        puts $channel "  END $port"
    }
    set others {}
    foreach item $metal {
        if {[lindex $item 5] ni $ports} {
            lappend others $item
        }
    }
    if {[llength $others]} {
        puts $channel "  OBS"
        puts $channel "    LAYER Metal1 ;"
        foreach item $others {
            lassign $item layer x0 y0 x1 y1
            puts $channel "      RECT [{*}$um $x0] [{*}$um $y0] [{*}$um $x1] [{*}$um $y1] ;"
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
