# Cell generator, run inside Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/generate.tcl
# CAMUX_CELLS names the cells (default: all), CAMUX_BUILD the output folder,
# CAMUX_RULES_JSON a replacement for the kit's KLayout rule table.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tech/rules.tcl tech/template.tcl gen/netlist.tcl gen/place.tcl gen/route.tcl gen/draw.tcl gen/magic.tcl cells/library.tcl} {
    source [file join $root $file]
}

proc fail {message} {
    puts stderr "generate: $message"
    exit 1
}

set build [expr {[info exists env(CAMUX_BUILD)] ? $env(CAMUX_BUILD) : [file join $root build]}]
set build [file normalize $build]
set cells [expr {[info exists env(CAMUX_CELLS)] && $env(CAMUX_CELLS) ne "" ? $env(CAMUX_CELLS) : [dict keys $library]}]

# rules and template
set options {}
if {[info exists env(CAMUX_RULES_JSON)] && $env(CAMUX_RULES_JSON) ne ""} {
    lappend options -json $env(CAMUX_RULES_JSON)
}
if {[catch {rules::load {*}$options} message]} {
    fail $message
}
foreach folder {mag gds lef} {
    file mkdir [file join $build $folder]
}
rules::report [file join $build rules_report.txt]
set problems [template::check]
if {[llength $problems]} {
    fail "template cannot be drawn: [join $problems {; }]"
}
magic_out::write_site_lef [file join $build lef camux8t_site.lef]

foreach cell $cells {
    if {![dict exists $library $cell]} {
        fail "$cell is not in cells/library.tcl"
    }
    set entry [dict get $library $cell]
    # Magic's interpreter has no clock ensemble, but has its command underneath
    set started [::tcl::clock::milliseconds]
    if {[catch {
        set schematic [netlist::read [file join $root cells $cell.spice]]
        if {[dict get $schematic name] ne $cell} {
            error "cells/$cell.spice defines [dict get $schematic name]"
        }
        set ports [dict get $schematic ports]
        switch -- [dict get $entry kind] {
            fill { set width [draw::filler [dict get $entry sites]] }
            tap { set width [draw::tap [dict get $entry sites]] }
            default { set width [draw::logic $cell [dict get $schematic devices] $ports] }
        }
        magic_out::paint_cell $cell $width $draw::shapes $draw::labels $ports $entry
        set errors [magic_out::drc_errors $cell]
        if {$errors} {
            error "$errors Magic DRC errors"
        }
        magic_out::save_cell $cell $build
        magic_out::write_lef [file join $build lef $cell.lef] $cell $width $draw::shapes $ports $entry
    } message]} {
        fail "$cell: $message\n$::errorInfo"
    }
    set seconds [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
    puts "generate: $cell [format %.2f [expr {$width / 1000.0}]] um wide, [expr {$width / [draw::T site_width]}] sites, [format %.1f $seconds] s"
}
quit -noprompt
