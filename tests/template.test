# Tests of tech/template.tcl against the kit's rules

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root common common.tcl]
source [file join $root tech rules.tcl]
source [file join $root tech template.tcl]
rules::load

proc problems {args} {
    join [template::check {*}$args] \n
}

test template-committed {the committed template draws cleanly} -body {
    template::check
} -result {}

test template-rail-0.26 {a 0.26 um rail passes} -body {
    template::check rail_width 0.26
} -result {}

test template-rail-0.28 {a 0.28 um rail puts the track 1 Via1 pad under M1.b} -body {
    problems rail_width 0.28
} -match glob -result {*Via1 pad on track at 0.42 is 0.175 from the rail, under M1.b 0.18*}

test template-rail-0.31 {a 0.31 um rail is wide metal, under M1.e from a track 1 wire} -body {
    problems rail_width 0.31
} -match glob -result {*track 1 wire is 0.185 from the rail, under 0.22 (M1.e*}

test template-rail-0.30 {a 0.30 um rail is not yet wide metal but fails M1.b on the via pad} -body {
    set text [problems rail_width 0.30]
    list [string match {*M1.e*} $text] [string match {*Via1 pad*M1.b*} $text]
} -result {0 1}

test template-height {a height off the track grid fails} -body {
    problems height 3.40
} -match glob -result {*height 3.40 is not 8 Metal1 tracks*}

test template-nwell-low {an NWell edge too low leaves no n band} -body {
    problems nwell_y 0.50 psd_y 0.50
} -match glob -result {*n band*narrower than Act.a*}

# bands exactly Act.a (0.15 um) wide and one grid step narrower
test template-n-band-at {an n band exactly Act.a wide passes} -body {
    list [rules::get Act.a] [template::check diff_bottom 0.94]
} -result {0.15 {}}

test template-n-band-under {an n band 5 nm narrower than Act.a fails} -body {
    problems diff_bottom 0.945
} -result {n band 0.945 to 1.09 is narrower than Act.a}

test template-p-band-at {a p band exactly Act.a wide passes} -body {
    list [rules::get Act.a] [template::check diff_top 1.86]
} -result {0.15 {}}

test template-p-band-under {a p band 5 nm narrower than Act.a fails} -body {
    problems diff_top 1.855
} -result {p band 1.71 to 1.855 is narrower than Act.a}

test template-gate-ends {diffusion too close to the rail brings mirrored gate ends within Gat.b} -body {
    problems diff_bottom 0.26
} -match glob -result {*gate ends in mirrored rows closer than Gat.b across the VSS rail*}

test template-gate-ends-top {the same at the VDD rail} -body {
    problems diff_top 3.10
} -match glob -result {*across the VDD rail*}

# pSD.i (0.30 um) around a p gate at the top of the p band
test template-psd-i-at {p diffusion pSD.i below the top edge passes} -body {
    list [rules::get pSD.i] [template::check diff_top 3.06]
} -result {0.3 {}}

test template-psd-i-past {p diffusion one grid step higher puts pSD past the top edge} -body {
    problems diff_top 3.065
} -result {pSD.i around a p gate at 3.065 reaches past the top edge}

test template-unknown {an unknown template value fails} -body {
    template::get no_such_value
} -returnCodes error -result {template has no value named no_such_value}

test template-bands {bands follow the NWell edge and the NW rules} -body {
    list [template::n_band] [template::p_band]
} -result {{0.27 1.09} {1.71 3.06}}

# pSD.d and pSD.c (0.18 um) against NW.d and NW.c (0.31 um)
test template-bands-psd {a pSD edge further from the NWell edge than the NW rules sets the band} -setup {
    set saved $template::value
} -body {
    set bands {}
    foreach psd_y {1.20 1.60} {
        dict set template::value psd_y $psd_y
        lappend bands [template::n_band] [template::p_band]
    }
    set bands
} -cleanup {
    set template::value $saved
} -result {{0.27 1.02} {1.71 3.06} {0.27 1.09} {1.78 3.06}}

test template-tap-pitch {tap pitch is the whole sites within twice LU} -body {
    template::tap_pitch
} -result 39.84

cleanupTests
