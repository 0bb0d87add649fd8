# Tests of tech/rules.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests rules]
file mkdir $scratch
source [file join $root common common.tcl]
source [file join $root tech rules.tcl]

proc load_small {} {
    global cases
    rules::load -magic [file join $cases rules_small.tech] \
        -json [file join $cases rules_small.json] \
        -lef [file join $cases rules_small.lef]
}

# errors
test rules-missing-1.0 {a rule neither source holds fails} -setup {
    rules::load
} -body {
    rules::get Xyz.q
} -returnCodes error -match glob -result {*rule Xyz.q is in neither*}

test rules-garbled-1.0 {a garbled rule table fails} -body {
    rules::load -json [file join $cases rules_garbled.json]
} -returnCodes error -match glob -result {*rules_garbled.json is not valid JSON*}

test rules-garbled-1.1 {text after the rule table fails} -setup {
    set copy [file join $scratch tail.json]
    common::write_file $copy "[common::read_file [file join $cases rules_small.json] {rule table}] x\n"
} -body {
    rules::load -json $copy
} -returnCodes error -match glob -result {*tail.json is not valid JSON*}

test rules-garbled-1.2 {a rule table without a drc_rules object fails} -body {
    rules::load -json [file join $cases rules_noobject.json]
} -returnCodes error -match glob -result {*rules_noobject.json has no "drc_rules" object}

test rules-garbled-1.3 {a rule table with no numeric rule fails} -body {
    rules::load -json [file join $cases rules_nonumeric.json]
} -returnCodes error -match glob -result {*rules_nonumeric.json holds no numeric rule}

test rules-garbled-2.0 {a Magic rule line with a bad value fails} -body {
    rules::load -magic [file join $cases rules_badvalue.tech]
} -returnCodes error -match glob -result {*line 5, width rule for Tst.a*"15O"*}

test rules-garbled-2.1 {text after the closing quote of a Magic message fails} -body {
    rules::load -magic [file join $cases rules_trailing.tech]
} -returnCodes error -match glob -result {*rules_trailing.tech line 5 has text after its message}

test rules-garbled-2.2 {a Magic tech without scalefactor 10 fails} -body {
    rules::load -magic [file join $cases rules_noscale.tech]
} -returnCodes error -match glob -result {*rules_noscale.tech has no "scalefactor 10" line*}

test rules-garbled-2.3 {a Magic tech that names no rule fails} -body {
    rules::load -magic [file join $cases rules_unnamed.tech]
} -returnCodes error -match glob -result {*rules_unnamed.tech holds no named width*}

test rules-garbled-3.0 {a LEF with no Metal1 pitch fails} -body {
    rules::load -lef [file join $cases rules_nopitch.lef]
} -returnCodes error -match glob -result {*gives no PITCH for Metal1*}

test rules-garbled-3.1 {a LEF routing layer whose PITCH is not a number fails} -body {
    rules::load -lef [file join $cases rules_badpitch.lef]
} -returnCodes error -match glob -result {*rules_badpitch.lef gives Metal1 the PITCH "0.5O"}

test rules-garbled-3.2 {a LEF routing layer whose WIDTH is not a number fails} -body {
    rules::load -lef [file join $cases rules_badwidth.lef]
} -returnCodes error -match glob -result {*rules_badwidth.lef gives Metal2 the WIDTH "O.21"}

test rules-lef-current {the kit's LEF gives the current limits of a routing and a cut layer} -body {
    rules::load
    list [rules::current Metal1] [rules::current Via1]
} -result {1.0 0.4}

test rules-garbled-3.3 {a LEF current limit that is not a number fails} -body {
    rules::load -lef [file join $cases rules_badcurrent.lef]
} -returnCodes error -match glob -result {*rules_badcurrent.lef gives Via1 the DCCURRENTDENSITY "0.4x"}

test rules-file-1.0 {a missing file fails} -body {
    rules::load -json [file join $scratch none.json]
} -returnCodes error -match glob -result {no rule table: */none.json cannot be read}

test rules-nokit-1.0 {a kit root that does not exist fails} -body {
    rules::load -kit nokit
} -returnCodes error -result {rules::load: kit root nokit does not exist}

# A child tclsh runs without PDK_ROOT, so this suite keeps its own.
test rules-nokit-1.1 {no PDK_ROOT and no paths fails} -setup {
    set script [join [list \
        [list source [file join $root common common.tcl]] \
        [list source [file join $root tech rules.tcl]] \
        {puts [list [catch rules::load message] $message]}] \n]
} -body {
    exec env -u PDK_ROOT [info nameofexecutable] << $script
} -result {1 {rules::load: PDK_ROOT is not set and no -kit was given}}

test rules-options-1.0 {an unknown option fails} -body {
    rules::load -pdk nokit
} -returnCodes error -match glob -result {unknown option -pdk*usage: rules::load*}

test rules-options-1.1 {an option with no value fails} -body {
    rules::load -json
} -returnCodes error -match glob -result {usage: rules::load*}

test rules-keep-1.0 {a failed load keeps the rules loaded before} -setup {
    load_small
    catch {rules::load -kit nokit}
} -body {
    rules::get Tst.a
} -result 0.15

# values read off the kit files
test rules-kit-1.0 {Gat.b is 0.18 um in both sources} -setup {
    rules::load
} -body {
    list [rules::get Gat.b] [rules::source Gat.b]
} -result {0.18 both}

test rules-kit-1.1 {M1.b is 180 nm in the Magic tech} -setup {
    rules::load
} -body {
    rules::get M1.b
} -result 0.18

test rules-kit-1.2 {M2.b is held by the Magic tech alone} -setup {
    rules::load
} -body {
    list [rules::get M2.b] [rules::source M2.b]
} -result {0.21 magic}

test rules-kit-1.3 {Act.d area of 122000 nm^2 reads as 0.122 um^2} -setup {
    rules::load
} -body {
    rules::get Act.d
} -result 0.122

test rules-kit-1.4 {M1.e takes the spacing of a widespacing line} -setup {
    rules::load
} -body {
    rules::get M1.e
} -result 0.22

test rules-kit-1.5 {only the first underscore of a JSON name becomes a dot} -setup {
    rules::load
} -body {
    list [rules::get M1.e_w] [rules::get NW.f1_digibnd]
} -result {0.3 0.24}

test rules-kit-2.0 {Metal1 and Metal2 from the technology LEF} -setup {
    rules::load
} -body {
    list [rules::pitch Metal1] [rules::width Metal1] [rules::direction Metal1] \
        [rules::pitch Metal2] [rules::width Metal2] [rules::direction Metal2]
} -result {0.42 0.16 HORIZONTAL 0.48 0.2 VERTICAL}

# the larger value
test rules-larger-1.0 {the larger of two values in both orders} -body {
    list [rules::larger 0.13 0.15] [rules::larger 0.15 0.13]
} -result {0.15 0.15}

test rules-larger-2.0 {the Magic value is used when it is larger} -setup {
    load_small
} -body {
    list [rules::get Tst.a] [rules::source Tst.a]
} -result {0.15 magic}

test rules-larger-2.1 {the JSON value is used when it is larger} -setup {
    load_small
} -body {
    list [rules::get Tst.b] [rules::source Tst.b]
} -result {0.25 json}

# reading the Magic tech
test rules-magic-1.0 {a comment inside a continuation is dropped} -setup {
    load_small
} -body {
    list [rules::get Tst.c] [rules::source Tst.c]
} -result {0.12 both}

test rules-magic-1.1 {a combined message gives no value} -setup {
    load_small
} -body {
    list [rules::get Tst.d] [rules::source Tst.d]
} -result {0.05 json}

test rules-magic-1.2 {area and widespacing lines} -setup {
    load_small
} -body {
    list [rules::get Tst.e] [rules::get Tst.f]
} -result {0.09 0.22}

test rules-magic-1.3 {a message that begins with its rule name} -setup {
    load_small
} -body {
    list [rules::get Tst.h] [rules::source Tst.h]
} -result {0.16 magic}

test rules-lef-1.0 {spacing table rows are not the layer width} -setup {
    load_small
} -body {
    list [rules::pitch Metal1] [rules::width Metal1] [rules::pitch Metal2]
} -result {0.5 0.17 0.6}

test rules-lef-1.1 {a cut layer has no pitch} -setup {
    load_small
} -body {
    rules::pitch Via1
} -returnCodes error -match glob -result {*no PITCH for routing layer Via1*}

# report
test rules-report-1.0 {a disagreement and its counts appear in the report} -setup {
    load_small
    rules::report [file join $scratch small_report.txt]
} -body {
    set text [common::read_file [file join $scratch small_report.txt] report]
    list [regexp {\nmagic +6 rules} $text] [regexp {\njson +5 rules} $text] \
        [regexp {\nTst\.a +0\.15 +0\.13 +0\.15\n} $text] \
        [regexp {\nTst\.b +0\.2 +0\.25 +0\.25\n} $text] \
        [regexp {\nTst\.a +0\.15 on line 9, 0\.14 on line 10\n} $text]
} -result {1 1 1 1 1}

test rules-report-2.0 {a changed copy of the kit table shows in the report} -setup {
    set copy [file join $scratch changed.json]
    set text [common::read_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json] {rule table}]
    common::write_file $copy [regsub {"Gat_b": 0\.18,} $text {"Gat_b": 0.2,}]
    rules::load -json $copy
    rules::report [file join $scratch changed_report.txt]
} -body {
    set text [common::read_file [file join $scratch changed_report.txt] report]
    list [rules::get Gat.b] [rules::source Gat.b] [regexp {\nGat\.b +0\.18 +0\.2 +0\.2\n} $text]
} -result {0.2 json 1}

cleanupTests
