# Tests of the checks on each schematic that run before anything is drawn

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests pins]
file delete -force $scratch
file mkdir $scratch
foreach file {common/common.tcl tech/rules.tcl gen/netlist.tcl} {
    source [file join $root $file]
}
set library [common::library [file join $cases gen_pins_library.tcl]]

proc check_case {cell} {
    global cases library
    set schematic [netlist::read [file join $cases $cell.spice]]
    netlist::check_ports $cell [dict get $schematic ports] [dict get $library $cell]
}

# Runs the generator in Magic on one case cell; returns the exit code, what it
# printed on stderr, and its stdout.
proc generate {cell} {
    global root cases scratch
    set build [file join $scratch $cell]
    file mkdir $build
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set code [catch {
        exec env CAMUX_BUILD=$build CAMUX_CELLS=$cell \
            CAMUX_LIBRARY=[file join $cases gen_pins_library.tcl] CAMUX_SCHEMATICS=$cases \
            magic -dnull -noconsole -rcfile $magicrc [file join $root gen generate.tcl] \
            < /dev/null > [file join $build generate.log] 2> [file join $build errors.txt]
    }]
    list $code [string trimright [common::read_file [file join $build errors.txt] stderr] \n] \
        [common::read_file [file join $build generate.log] log]
}

# the check alone
test pins-good {a schematic with the listed pins in order passes} -body {
    check_case gen_pins_good
} -result {}

test pins-library {every cell of the library passes against its own schematic} -body {
    set cells [common::library [file join $root cells library.tcl]]
    set failed {}
    dict for {cell entry} $cells {
        set schematic [netlist::read [file join $root cells $cell.spice]]
        if {[catch {netlist::check_ports $cell [dict get $schematic ports] $entry} message]} {
            lappend failed $message
        }
    }
    list [dict size $cells] $failed
} -match glob -result {[1-9]* {}}

test pins-dropped {an output dropped from the .subckt line fails} -body {
    check_case gen_pins_dropped
} -returnCodes error -result {gen_pins_dropped: pin Y is in the cell list but not on the .subckt line}

test pins-extra {an input that the cell list lacks fails} -body {
    check_case gen_pins_extra
} -returnCodes error -result {gen_pins_extra: pin B is on the .subckt line but not in the cell list}

test pins-renamed {a renamed input fails on its new name} -body {
    check_case gen_pins_renamed
} -returnCodes error -result {gen_pins_renamed: pin IN is on the .subckt line but not in the cell list}

test pins-unlisted {a listed pin that the schematic lacks fails} -body {
    check_case gen_pins_unlisted
} -returnCodes error -result {gen_pins_unlisted: pin B is in the cell list but not on the .subckt line}

test pins-order {pins in another order than the cell list fail} -body {
    check_case gen_pins_order
} -returnCodes error -result {gen_pins_order: pin order differs, the .subckt line has Y A VDD VSS and the cell list A Y VDD VSS}

test pins-twice {a pin named twice on the .subckt line fails} -body {
    netlist::check_ports twice {A A Y VDD VSS} {kind logic inputs {A} outputs {Y}}
} -returnCodes error -result {twice: a pin appears twice on the .subckt line: A A Y VDD VSS}

test pins-supply {a missing supply fails as a pin} -body {
    netlist::check_ports nosupply {A Y VDD} {kind logic inputs {A} outputs {Y}}
} -returnCodes error -result {nosupply: pin VSS is in the cell list but not on the .subckt line}

test pins-tristate {a three-state output counts as a listed pin} -body {
    netlist::check_ports tbuf {A TE_B VDD VSS} {kind logic inputs {A TE_B} tristate {Z}}
} -returnCodes error -result {tbuf: pin Z is in the cell list but not on the .subckt line}

# the generator in Magic: one line on stderr, the traceback in the log
foreach {cell pin} {gen_pins_dropped Y gen_pins_extra B gen_pins_renamed IN gen_pins_unlisted B} {
    test pins-generate-$cell "the generator stops on $cell with one line naming pin $pin" -body {
        lassign [generate $cell] code errors log
        list $code [llength [split $errors \n]] [regexp "^generate: $cell: pin $pin is" $errors] \
            [regexp {generate: traceback\n} $log] [file exists [file join $scratch $cell lef $cell.lef]]
    } -result {1 1 1 1 0}
}

test pins-generate-good {the generator draws the good case and prints nothing on stderr} -body {
    lassign [generate gen_pins_good] code errors log
    list $code $errors [regexp {generate: gen_pins_good 1.44 um wide, 3 sites} $log]
} -result {0 {} 1}

test pins-generate-unknown {a cell that the cell list lacks stops the generator with one line} -body {
    lassign [generate gen_pins_nowhere] code errors log
    list $code $errors
} -result {1 {generate: gen_pins_nowhere is not in the cell list}}

# devices against the kit's range
set range {
    n {wmin 0.15 wmax 10.0 lmin 0.13 lmax 10.0 ngmax 100}
    p {wmin 0.15 wmax 10.0 lmin 0.13 lmax 10.0 ngmax 100}
}

proc sized {type w l ng} {
    list [dict create name X$type type $type w $w l $l ng $ng]
}

test pins-range-kit {the kit's ranges are read from its PCell parameters} -body {
    rules::device_range
} -result {n {wmin 0.15 wmax 10.0 lmin 0.13 lmax 10.0 ngmax 100} p {wmin 0.15 wmax 10.0 lmin 0.13 lmax 10.0 ngmax 100}}

test pins-range-missing {a missing parameter table fails} -body {
    rules::device_range [file join $cases gen_devices_none.json]
} -returnCodes error -match glob -result {no device parameter table: *gen_devices_none.json cannot be read}

test pins-range-cut {a parameter table cut short fails} -body {
    rules::device_range [file join $cases gen_devices_cut.json]
} -returnCodes error -match glob -result {rules: device parameter table *gen_devices_cut.json has no "techParams" object}

test pins-range-field {a parameter table without nmos_maxL fails naming it} -body {
    rules::device_range [file join $cases gen_devices_no_maxl.json]
} -returnCodes error -match glob -result {rules: device parameter table *gen_devices_no_maxl.json has no nmos_maxL}

test pins-range-unit {a width limit not in um fails} -body {
    rules::device_range [file join $cases gen_devices_metres.json]
} -returnCodes error -match glob -result {rules: nmos_maxW in *gen_devices_metres.json is '10e-6', not a length in um}

foreach {name type w l ng} {
    width-least n 0.15 0.13 1
    width-most p 10.0 0.13 1
    width-least-fingers n 0.30 0.13 2
    length-least p 0.74 0.13 1
    length-most n 0.74 10.0 1
    fingers-most n 15.0 0.13 100
} {
    test pins-range-$name "a device at the kit's limit passes ($type w=$w l=$l ng=$ng)" -body {
        netlist::check_devices cell [sized $type $w $l $ng] $range
    } -result {}
}

foreach {name type w l ng message} {
    width-under n 0.145 0.13 1 {cell: Xn has w = 0.145 um over 1 finger, outside the kit's 0.15 to 10 um a finger (a size without a unit is in metres)}
    width-over p 10.005 0.13 1 {cell: Xp has w = 10.005 um over 1 finger, outside the kit's 0.15 to 10 um a finger (a size without a unit is in metres)}
    width-under-fingers n 0.29 0.13 2 {cell: Xn has w = 0.29 um over 2 fingers, outside the kit's 0.15 to 10 um a finger (a size without a unit is in metres)}
    width-metres n 740000 0.13 1 {cell: Xn has w = 740000 um over 1 finger, outside the kit's 0.15 to 10 um a finger (a size without a unit is in metres)}
    length-under p 0.74 0.12 1 {cell: Xp has l = 0.12 um, outside the kit's 0.13 to 10 um (a size without a unit is in metres)}
    length-over n 0.74 10.01 1 {cell: Xn has l = 10.01 um, outside the kit's 0.13 to 10 um (a size without a unit is in metres)}
    fingers-over p 15.15 0.13 101 {cell: Xp has ng = 101, more than the kit's 100}
} {
    test pins-range-$name "a device just outside the kit's range fails ($type w=$w l=$l ng=$ng)" -body {
        netlist::check_devices cell [sized $type $w $l $ng] $range
    } -returnCodes error -result $message
}

test pins-range-library {every device of the library is within the kit's range} -body {
    set failed {}
    foreach path [glob [file join $root cells *.spice]] {
        set schematic [netlist::read $path]
        if {[catch {netlist::check_devices [dict get $schematic name] [dict get $schematic devices] [rules::device_range]} message]} {
            lappend failed $message
        }
    }
    set failed
} -result {}

# devices the reader refuses
test pins-device-twice {a device name used twice fails naming it} -body {
    netlist::read [file join $cases gen_pins_named_twice.spice]
} -returnCodes error -result {gen_pins_named_twice.spice:4: device XN0 is named twice, first on line 3}

test pins-device-shorted {a device with drain and source on one net fails naming it} -body {
    netlist::read [file join $cases gen_pins_shorted.spice]
} -returnCodes error -result {gen_pins_shorted.spice:3: device XN0 has its drain and source both on Y}

# the generator in Magic stops on each with one line and writes no view of the cell
foreach {cell message} {
    gen_pins_metres {generate: gen_pins_metres: XN0 has w = 740000 um over 1 finger, outside the kit's 0.15 to 10 um a finger (a size without a unit is in metres)}
    gen_pins_named_twice {generate: gen_pins_named_twice.spice:4: device XN0 is named twice, first on line 3}
    gen_pins_shorted {generate: gen_pins_shorted.spice:3: device XN0 has its drain and source both on Y}
    gen_pins_n_on_vdd {generate: gen_pins_n_on_vdd: XN0 cannot be placed: its drain is on VDD, which the generator reaches from the p band only}
} {
    test pins-generate-$cell "the generator stops on $cell with one line naming the device" -body {
        lassign [generate $cell] code errors log
        list $code $errors [glob -nocomplain -directory [file join $scratch $cell] -tails */$cell.*]
    } -result [list 1 $message {}]
}

# the cell-list reader
test pins-library-missing {a missing cell list fails} -body {
    common::library [file join $cases gen_pins_none.tcl]
} -returnCodes error -match glob -result {no cell list: *gen_pins_none.tcl cannot be read}

test pins-library-garbled {a cell list whose braces do not close fails} -body {
    common::library [file join $cases gen_pins_garbled.tcl]
} -returnCodes error -match glob -result {*gen_pins_garbled.tcl cannot be evaluated: *}

test pins-library-unset {a cell list that sets no library fails} -body {
    common::library [file join $cases gen_pins_sets_nothing.tcl]
} -returnCodes error -match glob -result {*gen_pins_sets_nothing.tcl sets no library}

cleanupTests
