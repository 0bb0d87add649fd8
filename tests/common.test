# Tests of the shared file and option readers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests common]
file delete -force $scratch
file mkdir $scratch
source [file join $root common common.tcl]

set defaults {-jobs 1 -out build/x}

# files
test common-write-read {a written file reads back exactly} -body {
    set path [file join $scratch text.txt]
    common::write_file $path "two\nlines"
    common::read_file $path text
} -result "two\nlines"

test common-read-missing {a missing file fails with what it was} -body {
    common::read_file [file join $scratch none.txt] "rule table"
} -returnCodes error -match glob -result {no rule table: *none.txt cannot be read}

test common-read-folder {a folder is not read as a file} -body {
    common::read_file $scratch "rule table"
} -returnCodes error -match glob -result {no rule table: * cannot be read}

# options
test common-options-defaults {defaults stand where nothing is given} -body {
    common::options {-corner tt} $defaults {-corner} usage
} -result {-jobs 1 -out build/x -corner tt}

test common-options-given {a given value replaces its default} -body {
    common::options {-jobs 4 -corner ss} $defaults {-corner} usage
} -result {-jobs 4 -out build/x -corner ss}

test common-options-unknown {an unknown option fails} -body {
    common::options {-corner tt -job 4} $defaults {-corner} usage
} -returnCodes error -result "unknown option -job\nusage"

test common-options-odd {a key without a value fails} -body {
    common::options {-corner} $defaults {-corner} usage
} -returnCodes error -result usage

test common-options-required {a required option left out fails} -body {
    common::options {-jobs 2} $defaults {-corner} usage
} -returnCodes error -result "-corner is needed\nusage"

cleanupTests
