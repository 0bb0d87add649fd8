# Tests of the flow platform: tap columns and the assembly of build/platform

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests platform]
source [file join $root blocks platform assemble.tcl]

# OpenROAD's unit conversion, at the kit's 1000 database units per um
namespace eval ord {}
proc ord::microns_to_dbu {value} { return [expr {round($value * 1000)}] }
proc ord::dbu_to_microns {value} { return [expr {$value / 1000.0}] }
namespace eval camux {
    variable site_width 0.48
    variable tap_pitch 39.84
    variable cut_current 0.4
    variable rail_current 0.26
}
source [file join $root blocks platform tap_columns.tcl]

# the largest distance from a point of the row to its nearest column, in um
proc widest_reach {start end columns} {
    set worst 0
    for {set x $start} {$x <= $end} {incr x 10} {
        set nearest [tcl::mathfunc::min {*}[lmap c $columns {expr {abs($x - $c)}}]]
        set worst [expr {max($worst, $nearest)}]
    }
    return [expr {$worst / 1000.0}]
}

# tap columns
test platform-taps-one {a row of 72 sites takes one column at its middle} -body {
    camux::tap_columns 4800 39360 4
} -result 22080

test platform-taps-at-reach {a row of 82 sites, the longest that one column covers, takes one} -body {
    set columns [camux::tap_columns 0 39360 4]
    list [llength $columns] [widest_reach 0 39360 $columns]
} -result {1 19.68}

test platform-taps-past-reach {a row of 83 sites, whose middle is no site edge, takes two columns} -body {
    set columns [camux::tap_columns 0 39840 4]
    list [llength $columns] [expr {[widest_reach 0 39840 $columns] <= 19.92}]
} -result {2 1}

test platform-taps-long {a row of 400 sites is covered within half the tap pitch} -body {
    set columns [camux::tap_columns 0 192000 4]
    list [llength $columns] [expr {[widest_reach 0 192000 $columns] <= 19.92}] \
        [expr {[lindex $columns 1] - [lindex $columns 0] == [lindex $columns end] - [lindex $columns end-1]}]
} -result {5 1 1}

test platform-taps-on-grid {every column is on a site edge} -body {
    lsort -unique [lmap c [camux::tap_columns 960 97920 4] {expr {($c - 960) % 480}}]
} -result 0

test platform-taps-part-site {a row that is not whole sites fails} -body {
    camux::tap_columns 0 40000 4
} -returnCodes error -match glob -result {tap_columns: a row of 40.0 um is not a whole number of sites}

test platform-taps-current-fits {at 5.78 uA/um one column still serves a row of 72 sites} -body {
    camux::tap_columns 0 34560 5.78
} -result 17280

test platform-taps-current-past {at 5.80 uA/um a row of 72 sites takes two columns} -body {
    llength [camux::tap_columns 0 34560 5.80]
} -result 2

test platform-taps-current-high {at 13 uA/um a row of 72 sites takes three columns} -body {
    camux::tap_columns 0 34560 13
} -result {5760 17280 28800}

# runs between tap columns
test platform-runs-one-column {the 72-site row with its one column leaves two runs of 35 sites} -body {
    camux::tap_runs 4800 39360 22080 960
} -result {16800 16800}

test platform-runs-three-columns {three columns leave four runs, the middle two a pitch less a tap} -body {
    camux::tap_runs 0 34560 {5760 17280 28800} 960
} -result {5280 10560 10560 5280}

test platform-runs-fit {a cell of exactly the longest run passes} -body {
    camux::check_runs 4800 39360 22080 960 camux_wide_35 16800
} -result {}

test platform-runs-one-over {a cell one site wider than the longest run fails and is named} -body {
    camux::check_runs 4800 39360 22080 960 camux_wide_36 17280
} -returnCodes error -result {tap_columns: camux_wide_36 (36 sites) fits in no run between the tap columns of a row of 72 sites, whose longest run is 35 sites}

test platform-runs-sspd {the SSPD cell at its least 40 sites fits in no run of today's readport core} -body {
    camux::check_runs 4800 39360 [camux::tap_columns 4800 39360 4] 960 camux_sspdmux8_1 19200
} -returnCodes error -match glob -result {tap_columns: camux_sspdmux8_1 (40 sites) fits in no run *, whose longest run is 35 sites}

test platform-reach-cut {with the via cut the lower limit, it sets the reach} -body {
    set camux::cut_current 0.2
    set camux::rail_current 0.26
    camux::column_reach 4
} -cleanup {
    set camux::cut_current 0.4
} -result 25.0

test platform-reach-rail {with the rail the lower limit, it sets the reach} -body {
    set camux::cut_current 0.4
    set camux::rail_current 0.08
    camux::column_reach 4
} -cleanup {
    set camux::rail_current 0.26
} -result 20.0

test platform-reach-garbled {a budget that is no positive number fails} -body {
    list [catch {camux::column_reach abc}] [catch {camux::column_reach 0}] [catch {camux::column_reach -1}]
} -result {1 1 1}

test platform-currents {the kit's technology LEF gives one cut and the rail their limits} -body {
    rules::load
    platform::column_limits
} -result {0.4 0.26}

test platform-grid-values {the kit's rules give the straps, their gap and the Metal5 mesh} -body {
    rules::load
    platform::grid_values
} -result {strap_width 0.29 strap_gap 0.21 mesh_width 0.7 mesh_gap 0.24 mesh_rows 4 mesh_current 2.0}

test platform-grid-template {the platform's template carries the grid values} -body {
    rules::load
    regexp -all -line {^    variable (strap_width|strap_gap|mesh_width|mesh_gap|mesh_rows) } [platform::template_values]
} -result 5

test platform-mesh-cuts-at-limit {two Via4 cuts hold two stacks when a cut takes exactly a stack's current} -body {
    platform::mesh_width_for 0.4 0.4
} -result 0.7

test platform-mesh-cuts-past-limit {a Via4 cut just under a stack's current takes a third cut} -body {
    platform::mesh_width_for 0.4 0.399
} -result 1.11

test platform-currents-missing {a LEF with no current limit on Via2 fails} -body {
    rules::load -lef [file join $cases platform_no_via2.lef]
    platform::column_limits
} -cleanup {
    rules::load
} -returnCodes error -result {rules: the technology LEF gives no DCCURRENTDENSITY for layer Via2}

# the three-state drivers through eliminate_dead_logic, on the block's netlist
proc floorplan_guard {keep} {
    global root work
    file mkdir $work
    set script [file join $work guard.tcl]
    set platform [file join $root build platform]
    set text "set ::env(PLATFORM_DIR) $platform\n"
    append text "read_liberty [file join $platform lib camux_tt_1p20V_25C.lib]\n"
    append text "read_db [file join $root build block flow results camux readport base 1_synth.odb]\n"
    append text [guard_steps $platform $keep]
    common::write_file $script $text
    set output [exec openroad -no_init -exit $script 2>@1]
    return [regexp -inline -line {^guard: .*} $output]
}

# keep step, eliminate_dead_logic and release step, as the floorplan runs them
proc guard_steps {platform keep} {
    if {$keep} {
        set text "source [file join $platform keep_three_state.tcl]\n"
    } else {
        set text "set ::camux_instances_before \[llength \[\[ord::get_db_block\] getInsts\]\]\n"
    }
    append text "eliminate_dead_logic\n"
    append text "if {\[catch {source [file join $platform release_three_state.tcl]} message\]} {\n"
    append text "    puts \"guard: \$message\"\n} else {\n    puts {guard: passed}\n}\n"
    return $text
}

# Lines of an OpenROAD run that match the pattern. A run that stops fails
# with its first error line.
proc openroad_lines {script pattern} {
    if {[catch {exec openroad -no_init -exit $script 2>@1} output]} {
        error "openroad stopped: [lindex [regexp -inline -line {^(?:\[ERROR |Error: ).*} $output] 0]"
    }
    return [regexp -all -inline -line $pattern $output]
}

test platform-guard-kept {with the drivers kept, no instance is lost} -body {
    floorplan_guard 1
} -result {{guard: passed}}

test platform-guard-lost {without the keep step, the lost bank stops the floorplan} -body {
    floorplan_guard 0
} -result {{guard: release_three_state: the floorplan removed 16 of 41 instances}}

# The keep and release steps around eliminate_dead_logic on a netlist of our
# own, with the platform's scripts copied and, if asked, a planted fault
proc netlist_guard {netlist top {fault ""}} {
    global root here work
    set folder [file join $work guard-$top$fault]
    file delete -force $folder
    set platform [file join $folder blocks platform]
    file mkdir $platform
    foreach name {three_state.tcl keep_three_state.tcl release_three_state.tcl} {
        file copy [file join $root blocks platform $name] $platform
    }
    if {$fault ne ""} {
        exec patch -s -d $folder -p1 -i [file join $here faults $fault.patch]
    }
    set lef [file join $folder camux.lef]
    common::write_file $lef [platform::merge_lef [file join $root lef camux8t_site.lef] \
        [lmap cell {camux_inv_1 camux_ebufn_2} {file join $root lef $cell.lef}]]

    set script [file join $folder guard.tcl]
    set text "set ::env(PLATFORM_DIR) $platform\n"
    append text "read_lef [rules::KitFile [file join $::env(PDK_ROOT) ihp-sg13g2] lef]\n"
    append text "read_lef $lef\n"
    append text "read_liberty [file join $root lib camux_tt_1p20V_25C.lib]\n"
    append text "read_verilog $netlist\nlink_design $top\n"
    append text [guard_steps $platform 1]
    append text "puts \"guard: left \[lsort \[lmap inst \[\[ord::get_db_block\] getInsts\] {\$inst getName}\]\]\"\n"
    common::write_file $script $text
    return [openroad_lines $script {^guard: .*}]
}

test platform-guard-one-driver {a bit line with one three-state driver and a keeper keeps the driver} -body {
    netlist_guard [file join $cases platform_one_driver.v] one_driver
} -result {{guard: passed} {guard: left u_drive u_keep u_keep_back u_out}}

test platform-guard-one-driver-fault {keeping only when two or more drivers, the one driver is lost} -body {
    netlist_guard [file join $cases platform_one_driver.v] one_driver keep_one_driver
} -result {{guard: release_three_state: the floorplan removed 1 of 4 instances} {guard: left u_keep u_keep_back u_out}}

test platform-guard-no-netlist {a netlist that does not exist stops openroad} -body {
    netlist_guard [file join $cases no_such_netlist.v] one_driver
} -returnCodes error -match glob -result {openroad stopped: *cannot read file */no_such_netlist.v.}

test platform-guard-garbled-netlist {a netlist cut short stops openroad} -body {
    file mkdir $work
    set cut [file join $work one_driver_cut.v]
    set text [common::read_file [file join $cases platform_one_driver.v] netlist]
    common::write_file $cut [string range $text 0 [string first u_drive $text]]
    netlist_guard $cut one_driver
} -returnCodes error -match glob -result {openroad stopped: *one_driver_cut.v line *, syntax error}

# The platform's floorplan steps on a core of the given number of sites a row
# and two rows, with the platform's scripts and a template written as
# assemble.tcl does
proc floorplan_steps {netlist top sites steps} {
    global root work
    set folder [file join $work steps-$top-$sites-[llength $steps]]
    file delete -force $folder
    file mkdir $folder
    foreach name {tapcell.tcl tap_columns.tcl pdn.tcl} {
        file copy [file join $root blocks platform $name] $folder
    }
    rules::load
    common::write_file [file join $folder template.tcl] [platform::template_values]
    set lef [file join $folder camux.lef]
    common::write_file $lef [platform::merge_lef [file join $root lef camux8t_site.lef] \
        [lmap cell {camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1} {file join $root lef $cell.lef}]]

    set width [expr {$sites * 0.48}]
    set script [file join $folder steps.tcl]
    set text "set ::env(PLATFORM_DIR) $folder\n"
    append text "set ::env(TAP_CELL_NAME) camux_tap_1\nset ::env(CAMUX_ROW_CURRENT) 4\n"
    append text "read_lef [rules::KitFile [file join $::env(PDK_ROOT) ihp-sg13g2] lef]\n"
    append text "read_lef $lef\nread_verilog $netlist\nlink_design $top\n"
    append text "initialize_floorplan -site camux8t -die_area {0 0 [expr {$width + 1.92}] 13.44}\
        -core_area {0.96 3.36 [expr {$width + 0.96}] 10.08}\n"
    foreach step $steps {
        append text "source [file join $folder $step]\n"
    }
    append text "puts {steps: done}\n"
    common::write_file $script $text
    return [openroad_lines $script {^(?:tapcell|steps): .*}]
}

proc tap_rows {netlist top sites} {
    floorplan_steps $netlist $top $sites tapcell.tcl
}

test platform-taps-widest-fits {camux_ebufn_2 of the netlist (10 sites) fits the longer run of a 21-site row} -body {
    tap_rows [file join $cases platform_one_driver.v] one_driver 21
} -result {{tapcell: 2 taps in 2 rows} {steps: done}}

test platform-taps-widest-over {in a 20-site row both runs are 9 sites, and camux_ebufn_2 is named} -body {
    tap_rows [file join $cases platform_one_driver.v] one_driver 20
} -returnCodes error -match glob -result {openroad stopped: *tap_columns: camux_ebufn_2 (10 sites) fits in no run*longest run is 9 sites}

test platform-mesh-current-fits {a 182-site core, 87.36 um, loads each Metal5 strap with 1.398 mA of its 1.4} -body {
    floorplan_steps [file join $cases platform_one_driver.v] one_driver 182 {tapcell.tcl pdn.tcl}
} -result {{tapcell: 6 taps in 2 rows} {steps: done}}

test platform-mesh-current-over {a 183-site core, 87.84 um, asks 1.405 mA of a Metal5 strap and stops} -body {
    floorplan_steps [file join $cases platform_one_driver.v] one_driver 183 {tapcell.tcl pdn.tcl}
} -returnCodes error -match glob -result {openroad stopped: *pdn: a Metal5 strap of 0.7 um carries 1.41 mA for 4 rows of 87.84 um, over its 1.40 mA}

test platform-taps-no-netlist {a netlist that does not exist stops the tap step} -body {
    tap_rows [file join $cases no_such_netlist.v] one_driver 21
} -returnCodes error -match glob -result {openroad stopped: *cannot read file*}

# Metal4 straps of a routed block: each tap column has a VDD strap on its left
# and a VSS strap on its right, and the pair's centre lies within half a
# database unit of the column's. Sums of two edges keep it in whole units.
proc read_grid {odb} {
    global here
    set command [list openroad -no_init -exit [file join $here power_grid.tcl]]
    set failed [catch {exec env CAMUX_ODB=$odb CAMUX_TAP=camux_tap_1 {*}$command 2>@1} output]
    if {$failed || ![regexp -line {^power_grid: done$} $output]} {
        set cause [regexp -inline -line {^power_grid: .*|^\[ERROR .*} $output]
        error "power grid not read from $odb: [expr {$cause eq "" ? [string range $output end-200 end] : [lindex $cause 0]}]"
    }
    set grid [dict create dbu 0 straps {VDD {} VSS {}} taps {}]
    foreach line [split $output \n] {
        switch -regexp -matchvar fields -- $line {
            {^dbu (\d+)$} { dict set grid dbu [lindex $fields 1] }
            {^strap (\S+) (-?\d+) (-?\d+) } {
                lassign $fields -> net left right
                set boxes [dict get $grid straps $net]
                if {[list $left $right] ni $boxes} {
                    dict set grid straps $net [lappend boxes [list $left $right]]
                }
            }
            {^tap (-?\d+) (-?\d+) } {
                lassign $fields -> left right
                set taps [dict get $grid taps]
                if {[list $left $right] ni $taps} {
                    dict set grid taps [lappend taps [list $left $right]]
                }
            }
        }
    }
    return $grid
}

proc strap_problems {grid} {
    set dbu [dict get $grid dbu]
    set columns [lsort -integer -unique [lmap tap [dict get $grid taps] {expr {[lindex $tap 0] + [lindex $tap 1]}}]]
    set power [lsort -integer -index 0 [dict get $grid straps VDD]]
    set ground [lsort -integer -index 0 [dict get $grid straps VSS]]
    if {[llength $columns] == 0} {
        return [list "no tap column"]
    }
    if {[llength $power] != [llength $columns] || [llength $ground] != [llength $columns]} {
        return [list "[llength $power] VDD and [llength $ground] VSS straps for [llength $columns] tap columns"]
    }
    set problems {}
    foreach twice $columns vdd $power vss $ground {
        set at [format %.3f [expr {$twice / 2.0 / $dbu}]]
        if {[lindex $vdd 1] > [lindex $vss 0]} {
            lappend problems "the straps over the tap column at $at um are not VDD then VSS"
            continue
        }
        set off [expr {[lindex $vdd 0] + [lindex $vss 1] - $twice}]
        if {abs($off) > 1} {
            set side [expr {$off < 0 ? "left" : "right"}]
            lappend problems "the strap pair over the tap column at $at um is centred\
                [format %.4g [expr {abs($off) / 2.0 / $dbu}]] um $side of it"
        }
    }
    return $problems
}

proc grid_of {vdd vss taps} {
    dict create dbu 1000 straps [dict create VDD $vdd VSS $vss] taps $taps
}

test platform-straps-routed {the routed block's strap pairs are centred over its tap columns} -body {
    strap_problems [read_grid [file join $root build block 6_final.odb]]
} -result {}

test platform-straps-centred {a pair centred exactly over its column passes} -body {
    strap_problems [grid_of {{21685 21975}} {{22185 22475}} {{21600 22560}}]
} -result {}

test platform-straps-one-unit {a pair one database unit off its column fails} -body {
    strap_problems [grid_of {{21686 21976}} {{22186 22476}} {{21600 22560}}]
} -result {{the strap pair over the tap column at 22.080 um is centred 0.001 um right of it}}

test platform-straps-edge-offset {the pair that -offset as the VDD strap's edge gave, 0.15 um left, fails} -body {
    strap_problems [grid_of {{21525 21825}} {{22035 22335}} {{21600 22560}}]
} -result {{the strap pair over the tap column at 22.080 um is centred 0.15 um left of it}}

test platform-straps-swapped {VSS on the left of VDD fails} -body {
    strap_problems [grid_of {{22185 22475}} {{21685 21975}} {{21600 22560}}]
} -result {{the straps over the tap column at 22.080 um are not VDD then VSS}}

test platform-straps-missing {a column without its VSS strap fails} -body {
    strap_problems [grid_of {{21685 21975}} {} {{21600 22560}}]
} -result {{1 VDD and 0 VSS straps for 1 tap columns}}

test platform-straps-no-taps {a block with no tap column fails} -body {
    strap_problems [grid_of {{21685 21975}} {{22185 22475}} {}]
} -result {{no tap column}}

test platform-straps-no-odb {an odb that does not exist fails} -body {
    read_grid [file join $cases no_such_block.odb]
} -returnCodes error -match glob -result {power grid not read from *no_such_block.odb: *no_such_block.odb does not exist.}

test platform-straps-garbled-odb {an odb cut short fails} -body {
    file mkdir $work
    set cut [file join $work cut.odb]
    set channel [open [file join $root build block 6_final.odb] rb]
    set head [read $channel 100000]
    close $channel
    set channel [open $cut wb]
    puts -nonewline $channel $head
    close $channel
    read_grid $cut
} -returnCodes error -match glob -result {power grid not read from *cut.odb: *cut.odb is invalid*}

test platform-straps-text-odb {a text file in place of the odb fails} -body {
    read_grid [file join $cases platform_liberty_good.lib]
} -returnCodes error -match glob -result {power grid not read from *: power_grid: cannot read *not an OpenDB*}

# assembly
test platform-lef-merged {the merged LEF holds the site before every macro, with one header} -body {
    set text [platform::merge_lef [file join $root lef camux8t_site.lef] \
        [list [file join $root lef camux_inv_1.lef] [file join $root lef camux_tap_1.lef]]]
    list [regexp -all {VERSION 5.8} $text] [regexp -all {END LIBRARY} $text] \
        [regexp -all -inline -line {^(?:SITE|MACRO) \w+} $text]
} -result {1 1 {{SITE camux8t} {MACRO camux_inv_1} {MACRO camux_tap_1}}}

test platform-lef-garbled {a cell LEF with no MACRO fails} -body {
    platform::merge_lef [file join $root lef camux8t_site.lef] [list [file join $cases rules_small.tech]]
} -returnCodes error -match glob -result {*holds no SITE or MACRO}

test platform-lef-missing {a missing cell LEF fails} -body {
    platform::merge_lef [file join $root lef camux8t_site.lef] [list [file join $cases no_such_cell.lef]]
} -returnCodes error -match glob -result {no cell LEF: *}

test platform-map-file {the KLayout technology file names the platform's layer map by its full path} -body {
    file mkdir $work
    set lyt [file join $work map.lyt]
    common::write_file $lyt "<a>\n <map-file>sg13g2.map</map-file>\n</a>\n"
    platform::set_map_file $lyt /abs/sg13g2.map
    common::read_file $lyt lyt
} -result "<a>\n <map-file>/abs/sg13g2.map</map-file>\n</a>\n"

test platform-map-file-none {a KLayout technology file with no map-file element fails} -body {
    file mkdir $work
    set lyt [file join $work none.lyt]
    common::write_file $lyt "<a/>\n"
    platform::set_map_file $lyt /abs/sg13g2.map
} -returnCodes error -match glob -result {*has no map-file element}

test platform-no-kit {a kit root that does not exist fails} -body {
    platform::assemble [list -kit [file join $cases nokit] -cells camux_inv_1 -lib x.lib -out [file join $work out]]
} -returnCodes error -match glob -result {kit root * does not exist}

test platform-missing-gds {a cell with no GDS fails} -body {
    platform::assemble [list -build [file join $cases no_such_build] -cells camux_inv_1 \
        -lib [file join $root lib camux_tt_1p20V_25C.lib] -out [file join $work out]]
} -returnCodes error -match glob -result {no GDS of camux_inv_1: *}

# Liberty read before it is copied
test platform-liberty-good {a Liberty that holds every cell of the platform passes} -body {
    platform::check_liberty [file join $cases platform_liberty_good.lib] {camux_inv_1 camux_tap_1}
} -result {}

test platform-liberty-built {the committed Liberty of both corners holds every cell of the library} -body {
    lmap corner {tt_1p20V_25C ss_1p08V_125C} {
        platform::check_liberty [file join $root lib camux_$corner.lib] \
            {camux_inv_1 camux_mux2_1 camux_ebufn_2 camux_tap_1 camux_fill_1 camux_fill_2}
    }
} -result {{} {}}

test platform-liberty-cut {a Liberty cut short before its last cell stops the assembly and is named} -body {
    platform::assemble [list -build [file join $root build] -cells {camux_inv_1 camux_tap_1} \
        -lib [list [file join $root lib camux_tt_1p20V_25C.lib] [file join $cases platform_liberty_cut.lib]] \
        -out [file join $work cut]]
} -returnCodes error -match glob \
    -result "garbled Liberty in [file join $cases platform_liberty_cut.lib]: *cut short"

test platform-liberty-no-cell {a whole Liberty that lacks a cell of the platform fails and names both} -body {
    platform::check_liberty [file join $cases platform_liberty_no_tap.lib] {camux_inv_1 camux_tap_1}
} -returnCodes error -result "Liberty [file join $cases platform_liberty_no_tap.lib] has no cell camux_tap_1"

test platform-liberty-missing {a Liberty that does not exist fails} -body {
    platform::check_liberty [file join $cases no_such.lib] {camux_inv_1}
} -returnCodes error -result "no Liberty file: [file join $cases no_such.lib] cannot be read"

test platform-assembled {the assembled folder holds the kit's files, its OpenRCX rules among them, our views and scripts} -body {
    set out [file join $work assembled]
    platform::assemble [list -build [file join $root build] -cells {camux_inv_1 camux_tap_1} \
        -lib [file join $root lib camux_tt_1p20V_25C.lib] -out $out]
    set names [lsort [lmap path [glob -directory $out -tails * */*] {set path}]]
    set template [common::read_file [file join $out template.tcl] template]
    list [expr {"lef/sg13g2_tech.lef" in $names}] [expr {"gds/camux_tap_1.gds" in $names}] \
        [expr {"tapcell.tcl" in $names}] [regexp {variable tap_pitch 39.84} $template] \
        [expr {"IHP_rcx_patterns.rules" in $names}]
} -result {1 1 1 1 1}

cleanupTests
