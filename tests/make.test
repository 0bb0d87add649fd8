# Tests of the Makefile's prerequisites

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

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

cleanupTests
