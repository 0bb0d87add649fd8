#!/usr/bin/env tclsh
# Assembles the camux platform folder for OpenROAD flow scripts

namespace eval platform {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable own {
        config.mk make_tracks.tcl setRC.tcl pdn.tcl tapcell.tcl tap_columns.tcl
        three_state.tcl keep_three_state.tcl release_three_state.tcl no_buffer.tcl no_clock_tree.tcl
    }
    variable klayout {sg13g2.lyt sg13g2.lyp sg13g2.map}
    variable mesh_rows 4
}

source [file join $platform::root common common.tcl]
source [file join $platform::root tech rules.tcl]
source [file join $platform::root tech template.tcl]
source [file join $platform::root char liberty.tcl]

proc platform::usage {} {
    return "usage: assemble.tcl -cells \"CELL ...\" -lib \"LIB ...\" \[-build DIR\] \[-out DIR\] \[-kit DIR\]"
}

proc platform::copy {from to what} {
    if {![file isfile $from]} {
        error "no $what: $from does not exist"
    }
    file copy -force $from $to
}

# One LEF of the site and every cell, without the per-file headers.
proc platform::merge_lef {site cells} {
    set text "# Made by: tclsh blocks/platform/assemble.tcl, from the camux8t site and cell LEF files\n"
    append text "VERSION 5.8 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
    foreach path [list $site {*}$cells] {
        set body {}
        foreach line [split [common::read_file $path "cell LEF"] \n] {
            if {[regexp {^\s*(#|VERSION\s|BUSBITCHARS\s|DIVIDERCHAR\s|END LIBRARY)} $line]} {
                continue
            }
            lappend body $line
        }
        set body [string trim [join $body \n] \n]
        if {![regexp {^(SITE|MACRO)\s} $body]} {
            error "$path holds no SITE or MACRO"
        }
        append text \n $body \n
    }
    append text "\nEND LIBRARY\n"
    return $text
}

# A Liberty cut short loses its last cells, which OpenROAD only warns about,
# and the floorplan then drops their instances as dead logic. Each file is
# read whole and must hold every cell of the platform before it is copied.
proc platform::check_liberty {path cells} {
    set library [char::liberty::library $path]
    set held [lmap group [char::liberty::children $library cell] {lindex $group 1}]
    foreach cell $cells {
        if {$cell ni $held} {
            error "Liberty $path has no cell $cell"
        }
    }
}

# The flow looks for the layer map only among its own platforms, and the kit's
# technology file names it relative to the layout being read, so the copy
# names the platform's map by its full path.
proc platform::set_map_file {lyt map} {
    set text [common::read_file $lyt "KLayout technology file"]
    if {[regsub -all {<map-file>[^<]*</map-file>} $text "<map-file>$map</map-file>" text] == 0} {
        error "$lyt has no map-file element"
    }
    common::write_file $lyt $text
}

# The rail and the via stack under a strap limit the current of a tap column.
# A stack has one cut on each of Via1 to Via3, and each rail serves two rows.
proc platform::column_limits {} {
    set cut [expr {min([rules::current Via1], [rules::current Via2], [rules::current Via3])}]
    set rail [expr {[rules::current Metal1] * [template::get rail_width]}]
    return [list $cut $rail]
}

# Power grid widths and gaps in um, from the kit's rules. A strap is the
# narrowest Metal4 whose crossing with a rail holds one cut of each via of the
# stack with the end enclosure across the strap, since the rail is too narrow
# for it along the rail. The Metal5 mesh crosses a strap every mesh_rows rows,
# so a crossing carries the current of the stacks on that many rows' rails of
# its net, and it holds enough Via4 cuts in a column for that.
proc platform::grid_values {} {
    variable mesh_rows
    set strap [expr {max([rules::get V1.a] + 2 * [rules::get V1.c1], [rules::get Vn.a] + 2 * [rules::get Vn.c1])}]
    set strap_gap [rules::get [expr {$strap > [rules::get Mn.e_w] ? "M4.e" : "M4.b"}]]

    set mesh [mesh_width_for [lindex [column_limits] 0] [rules::current Via4]]
    set mesh_gap [rules::get [expr {$mesh > [rules::get Mn.e_w] ? "M5.e" : "M5.b"}]]

    set values {}
    foreach {name value} [list strap_width $strap strap_gap $strap_gap mesh_width $mesh mesh_gap $mesh_gap] {
        lappend values $name [expr {round($value * 1000) / 1000.0}]
    }
    return [list {*}$values mesh_rows $mesh_rows mesh_current [rules::current Metal5]]
}

# Metal5 width for a column of Via4 cuts that carries the stacks' current,
# each stack at most its one cut's limit (mA)
proc platform::mesh_width_for {stack_cut via4_cut} {
    variable mesh_rows
    set cuts [expr {int(ceil(($mesh_rows + 1) / 2 * $stack_cut / $via4_cut - 1e-9))}]
    set width [expr {$cuts * [rules::get Vn.a] + ($cuts - 1) * [rules::get Vn.b] + 2 * [rules::get Vn.c1]}]
    return [expr {round($width * 1000) / 1000.0}]
}

# Values that the platform's scripts take from the template
proc platform::template_values {} {
    set text "# Made by: tclsh blocks/platform/assemble.tcl, from tech/template.tcl, the kit's LU.a, LU.b,\n"
    append text "# via and metal rules, and the current limits of its technology LEF (mA per cut, mA and mA/um)\n"
    append text "namespace eval camux {\n"
    foreach {name value} [list \
        site [template::get site] \
        site_width [template::get site_width] \
        row_height [template::get height] \
        rail_width [template::get rail_width] \
        m1_track_pitch [template::get m1_track_pitch] \
        m2_track_offset [template::get m2_track_offset] \
        m2_track_pitch [template::get m2_track_pitch] \
        tap_pitch [template::tap_pitch]] {
        append text "    variable $name $value\n"
    }
    lassign [column_limits] cut rail
    append text "    variable cut_current $cut\n"
    append text "    variable rail_current [format %.4g $rail]\n"
    foreach {name value} [grid_values] {
        append text "    variable $name $value\n"
    }
    append text "}\n"
    return $text
}

proc platform::assemble {arguments} {
    variable root
    variable own
    variable klayout

    set options [common::options $arguments [list -build build -out build/platform -kit ""] \
        {-cells -lib} [usage]]
    set build [dict get $options -build]
    set out [dict get $options -out]
    set kit [dict get $options -kit]
    if {$kit eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set and no -kit was given"
        }
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    }
    if {![file isdirectory $kit]} {
        error "kit root $kit does not exist"
    }
    set cells [dict get $options -cells]
    if {[llength $cells] == 0} {
        error "no cells given\n[usage]"
    }
    set libs [dict get $options -lib]
    if {[llength $libs] == 0} {
        error "no Liberty files given\n[usage]"
    }
    foreach lib $libs {
        check_liberty $lib $cells
    }
    rules::load -kit $kit

    file delete -force $out
    file mkdir [file join $out lef] [file join $out lib] [file join $out gds]

    # kit files, copied at build time
    copy [rules::KitFile $kit lef] [file join $out lef] "technology LEF"
    foreach name $klayout {
        copy [file join $kit libs.tech klayout tech $name] $out "KLayout technology file"
    }
    set_map_file [file join $out sg13g2.lyt] [file join [file normalize $out] sg13g2.map]
    copy [file join $kit libs.tech librelane openrcx IHP_rcx_patterns.rules] $out "OpenRCX rules"

    # our views
    set lefs {}
    foreach cell $cells {
        lappend lefs [file join $build lef $cell.lef]
        copy [file join $build gds $cell.gds] [file join $out gds] "GDS of $cell"
    }
    common::write_file [file join $out lef camux.lef] \
        [merge_lef [file join $build lef [template::get site]_site.lef] $lefs]
    foreach lib $libs {
        copy $lib [file join $out lib] "Liberty file"
    }

    # our scripts
    foreach name $own {
        copy [file join $root blocks platform $name] $out "platform file"
    }
    common::write_file [file join $out template.tcl] [template_values]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {platform::assemble $argv} message]} {
        puts stderr "assemble: $message"
        exit 1
    }
}
