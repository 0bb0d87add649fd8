# Cell generator, run inside Magic with the kit's magicrc

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {common/common.tcl tech/rules.tcl tech/template.tcl gen/netlist.tcl gen/place.tcl
        gen/route.tcl gen/draw.tcl gen/magic.tcl} {
    source [file join $root $file]
}

# The message goes once to stderr, and the traceback to stdout, which make keeps
# in build/generate.log.
proc fail {message {trace ""}} {
    if {$trace ne ""} {
        puts stdout "generate: traceback\n$trace"
    }
    puts stderr "generate: $message"
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# settings
set build [file normalize [setting CAMUX_BUILD [file join $root build]]]
set schematics [setting CAMUX_SCHEMATICS [file join $root cells]]
if {[catch {common::library [setting CAMUX_LIBRARY [file join $root cells library.tcl]]} library]} {
    fail $library
}
set cells [setting CAMUX_CELLS [dict keys $library]]

# schematics against the cell list and the kit's device ranges, before anything is drawn
if {[catch {rules::device_range} range]} {
    fail $range $::errorInfo
}
set schematic {}
foreach cell $cells {
    if {![dict exists $library $cell]} {
        fail "$cell is not in the cell list"
    }
    if {[catch {
        set read [netlist::read [file join $schematics $cell.spice]]
        if {[dict get $read name] ne $cell} {
            error "$cell: its schematic defines [dict get $read name]"
        }
        netlist::check_ports $cell [dict get $read ports] [dict get $library $cell]
        netlist::check_devices $cell [dict get $read devices] $range
    } message]} {
        fail $message $::errorInfo
    }
    dict set schematic $cell $read
}

# rules and template
set options {}
if {[setting CAMUX_RULES_JSON ""] ne ""} {
    lappend options -json $env(CAMUX_RULES_JSON)
}
if {[catch {rules::load {*}$options} message]} {
    fail $message $::errorInfo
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

# cells
foreach cell $cells {
    set entry [dict get $library $cell]
    set ports [dict get $schematic $cell ports]
    # Magic's interpreter has no clock ensemble, but has its command underneath.
    set started [::tcl::clock::milliseconds]
    if {[catch {
        switch -- [dict get $entry kind] {
            fill { set width [draw::filler [dict get $entry sites]] }
            tap { set width [draw::tap [dict get $entry sites]] }
            default { set width [draw::logic $cell [dict get $schematic $cell devices] $ports] }
        }
        magic_out::paint_cell $cell $width $draw::shapes $draw::labels $ports $entry
        set errors [magic_out::drc_errors $cell]
        if {$errors} {
            error "$errors Magic DRC errors"
        }
        magic_out::save_cell $cell $build
        magic_out::write_lef [file join $build lef $cell.lef] $cell $width $draw::shapes $ports $entry
    } message]} {
        fail "$cell: $message" $::errorInfo
    }
    set seconds [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
    puts "generate: $cell [format %.2f [expr {$width / 1000.0}]] um wide,\
        [expr {$width / [draw::T site_width]}] sites, [format %.1f $seconds] s"
}
quit -noprompt
