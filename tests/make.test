# Tests of the Makefile: prerequisites, and what it does with bad requests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests make]
file delete -force $scratch
file mkdir $scratch
source [file join $root common common.tcl]

# Prerequisites of a target as make's database holds them
proc prerequisites {target} {
    global root
    catch {exec make -C $root -pRrq _no_such_target_ 2>@1} database
    foreach line [split $database \n] {
        if {[string first "$target: " $line] == 0} {
            return [lrange [split [string range $line [string length "$target: "] end]] 0 end]
        }
    }
    error "make's database has no rule for $target"
}

foreach corner {tt_1p20V_25C ss_1p08V_125C} {
    test make-liberty-$corner "the $corner Liberty is rebuilt when the corners or the characteriser change" -body {
        set found [prerequisites build/lib/camux_$corner.lib]
        lmap file {signoff/camux.limits.toml cells/library.tcl common/common.tcl char/characterise.tcl char/decks.tcl} {
            expr {$file in $found}
        }
    } -result {1 1 1 1 1}
}

test make-extracted {an extracted netlist is rebuilt when the signoff configuration changes} -body {
    set found [prerequisites build/extracted/%.spice]
    lmap file {signoff/camux.toml signoff/camux.limits.toml} {expr {$file in $found}}
} -result {1 1}

test make-verilog {the Verilog models are rebuilt when their writer or its readers change} -body {
    set found [prerequisites build/verilog/camux_inv_1.v]
    lmap file {build/lib/camux_tt_1p20V_25C.lib char/verilog.tcl char/liberty.tcl char/logic.tcl common/common.tcl} {
        expr {$file in $found}
    }
} -result {1 1 1 1 1}

test make-platform {the platform is assembled again when a view, the template, a platform file or the Liberty reader changes} -body {
    set found [prerequisites build/platform/config.mk]
    lmap file {build/lib/camux_ss_1p08V_125C.lib build/gds/camux_tap_1.gds build/lef/camux8t_site.lef
            tech/template.tcl blocks/platform/assemble.tcl blocks/platform/pdn.tcl blocks/platform/config.mk
            char/liberty.tcl} {
        expr {$file in $found}
    }
} -result {1 1 1 1 1 1 1 1}

test make-block {the block is routed again when the platform or its netlist changes} -body {
    set found [prerequisites build/block/6_final.gds]
    lmap file {build/platform/config.mk blocks/readport/readport.v blocks/readport/readport.sdc
            blocks/readport/config.mk} {
        expr {$file in $found}
    }
} -result {1 1 1 1}

test make-test {the unit tests wait for the routed netlist} -body {
    expr {"build/block/6_final.v" in [prerequisites test]}
} -result 1

test make-unknown {a target that make does not know fails} -body {
    prerequisites build/lib/no_such.lib
} -returnCodes error -result {make's database has no rule for build/lib/no_such.lib}

# bad requests
test make-cell-no-name {make cell- with no name stops with one line asking for the name} -body {
    catch {exec make -C $root --no-print-directory cell- 2>@1} output
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list [llength $lines] \
        [string match {*make cell-NAME needs a cell name, as in make cell-camux_mux2_1*} $output]
} -result {1 1}

# A block folder of the test's own, holding an earlier block whose files are
# older than every prerequisite; the platform is taken as it stands.
proc earlier_block {name} {
    global scratch
    set block [file join $scratch $name]
    file mkdir $block
    foreach file {6_final.odb 6_final.gds 6_final.v} {
        common::write_file [file join $block $file] "earlier $file\n"
        file mtime [file join $block $file] 946684800
    }
    return $block
}

proc block_files {block} {
    lmap file {6_final.odb 6_final.gds 6_final.v} {
        string trim [common::read_file [file join $block $file] "block file"]
    }
}

proc make_block {block flow args} {
    global root
    list [catch {exec make -C $root --no-print-directory block BLOCK=$block FLOW_HOME=$flow \
        -o build/platform/config.mk {*}$args 2>@1} output] $output
}

test make-block-no-flow {make block with FLOW_HOME pointing nowhere stops before the flow and keeps the earlier block} -body {
    set block [earlier_block no_flow]
    set flow [file join $scratch nowhere]
    lassign [make_block $block $flow] code output
    list $code [string match "*make block: no OpenROAD flow scripts in $flow (FLOW_HOME)*" $output] \
        [file exists [file join $block flow]] [block_files $block]
} -result {1 1 0 {{earlier 6_final.odb} {earlier 6_final.gds} {earlier 6_final.v}}}

test make-block-flow-fails {a flow run that fails keeps the earlier block} -body {
    set block [earlier_block flow_fails]
    lassign [make_block $block [file join $cases make_flow_fails]] code output
    list $code [string match "*see $block/flow.log*" $output] [block_files $block]
} -result {1 1 {{earlier 6_final.odb} {earlier 6_final.gds} {earlier 6_final.v}}}

test make-block-flow-short {a flow run that ends without all three results keeps the earlier block} -body {
    set block [earlier_block flow_short]
    lassign [make_block $block [file join $cases make_flow_empty]] code output
    list $code [string match "*make block: the flow made no 6_final.odb*" $output] [block_files $block]
} -result {1 1 {{earlier 6_final.odb} {earlier 6_final.gds} {earlier 6_final.v}}}

test make-jobs {JOBS sets the flow's cores} -body {
    set block [earlier_block jobs]
    make_block $block [file join $cases make_flow_fails] JOBS=3
    regexp -inline {flow: NUM_CORES=\S*} [common::read_file [file join $block flow.log] "flow log"]
} -result {{flow: NUM_CORES=3}}

test make-jobs-characteriser {JOBS sets the characteriser's workers at both corners} -body {
    catch {exec make -C $root --no-print-directory -n JOBS=3 -W char/characterise.tcl \
        build/lib/camux_tt_1p20V_25C.lib build/lib/camux_ss_1p08V_125C.lib 2>@1} output
    llength [regexp -all -inline {characterise.tcl -corner (?:tt|ss) [^\n]*-jobs 3 } $output]
} -result 2

test make-cells-locked {a second generator run on one build folder is refused while the first runs} -body {
    set build [file join $scratch locked]
    file mkdir $build
    set code [catch {exec flock [file join $build generate.lock] \
        make -C $root --no-print-directory cells BUILD=$build 2>@1} output]
    list $code [string match "*another generator run is using $build; try again when it ends*" $output] \
        [file exists [file join $build generate.log]]
} -result {1 1 0}

test make-cell-locked {a one-cell run is refused too while a generator run holds the build folder} -body {
    set build [file join $scratch locked_cell]
    file mkdir $build
    set code [catch {exec flock [file join $build generate.lock] \
        make -C $root --no-print-directory cell-camux_inv_1 BUILD=$build 2>@1} output]
    list $code [string match "*another generator run is using $build; try again when it ends*" $output] \
        [file exists [file join $build generate-camux_inv_1.log]]
} -result {1 1 0}

cleanupTests
