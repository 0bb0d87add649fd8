# Tests of tech/rules.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests rules]
file mkdir $scratch
source [file join $root tech rules.tcl]

proc loadSmall {} {
    global cases
    rules::load -magic [file join $cases rules_small.tech] \
        -json [file join $cases rules_small.json] \
        -lef [file join $cases rules_small.lef]
}

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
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
    set channel [open $copy w]
    puts $channel "[readFile [file join $cases rules_small.json]] x"
    close $channel
} -body {
    rules::load -json $copy
} -returnCodes error -match glob -result {*tail.json is not valid JSON*}

test rules-garbled-2.0 {a Magic rule line with a bad value fails} -body {
    rules::load -magic [file join $cases rules_badvalue.tech]
} -returnCodes error -match glob -result {*line 5, width rule for Tst.a*"15O"*}

test rules-garbled-3.0 {a LEF with no Metal1 pitch fails} -body {
    rules::load -lef [file join $cases rules_nopitch.lef]
} -returnCodes error -match glob -result {*gives no PITCH for Metal1*}

test rules-file-1.0 {a missing file fails} -body {
    rules::load -json [file join $scratch none.json]
} -returnCodes error -match glob -result {*none.json does not exist*}

test rules-nokit-1.0 {a kit root that does not exist fails} -body {
    rules::load -kit nokit
} -returnCodes error -result {rules::load: kit root nokit does not exist}

test rules-keep-1.0 {a failed load keeps the rules loaded before} -setup {
    loadSmall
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
    loadSmall
} -body {
    list [rules::get Tst.a] [rules::source Tst.a]
} -result {0.15 magic}

test rules-larger-2.1 {the JSON value is used when it is larger} -setup {
    loadSmall
} -body {
    list [rules::get Tst.b] [rules::source Tst.b]
} -result {0.25 json}

# reading the Magic tech
test rules-magic-1.0 {a comment inside a continuation is dropped} -setup {
    loadSmall
} -body {
    list [rules::get Tst.c] [rules::source Tst.c]
} -result {0.12 both}

test rules-magic-1.1 {a combined message gives no value} -setup {
    loadSmall
} -body {
    list [rules::get Tst.d] [rules::source Tst.d]
} -result {0.05 json}

test rules-magic-1.2 {area and widespacing lines} -setup {
    loadSmall
} -body {
    list [rules::get Tst.e] [rules::get Tst.f]
} -result {0.09 0.22}

test rules-lef-1.0 {spacing table rows are not the layer width} -setup {
    loadSmall
} -body {
    list [rules::pitch Metal1] [rules::width Metal1] [rules::pitch Metal2]
} -result {0.5 0.17 0.6}

test rules-lef-1.1 {a cut layer has no pitch} -setup {
    loadSmall
} -body {
    rules::pitch Via1
} -returnCodes error -match glob -result {*no PITCH for routing layer Via1*}

# report
test rules-report-1.0 {a disagreement and its counts appear in the report} -setup {
    loadSmall
    rules::report [file join $scratch small_report.txt]
} -body {
    set text [readFile [file join $scratch small_report.txt]]
    list [regexp {\nmagic +5 rules} $text] [regexp {\njson +5 rules} $text] \
        [regexp {\nTst\.a +0\.15 +0\.13 +0\.15\n} $text] \
        [regexp {\nTst\.b +0\.2 +0\.25 +0\.25\n} $text] \
        [regexp {\nTst\.a +0\.15 on line 9, 0\.14 on line 10\n} $text]
} -result {1 1 1 1 1}

test rules-report-2.0 {a changed copy of the kit table shows in the report} -setup {
    set copy [file join $scratch changed.json]
    set text [readFile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]]
    set channel [open $copy w]
    puts -nonewline $channel [regsub {"Gat_b": 0\.18,} $text {"Gat_b": 0.2,}]
    close $channel
    rules::load -json $copy
    rules::report [file join $scratch changed_report.txt]
} -body {
    set text [readFile [file join $scratch changed_report.txt]]
    list [rules::get Gat.b] [rules::source Gat.b] [regexp {\nGat\.b +0\.18 +0\.2 +0\.2\n} $text]
} -result {0.2 json 1}

cleanupTests
