# Runner case: a suite with one failing case and one skipped case
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
test runner-fail-1 {fails} -body { expr {1 + 1} } -result 3
test runner-fail-2 {is skipped} -constraints noSuchConstraint -body { expr {1} } -result 1
test runner-fail-3 {passes} -body { expr {1} } -result 1
cleanupTests
