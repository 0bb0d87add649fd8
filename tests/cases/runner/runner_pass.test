# Runner case: a suite of two passing cases
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
test runner-pass-1 {passes} -body { expr {1 + 1} } -result 2
test runner-pass-2 {passes} -body { expr {2 + 2} } -result 4
cleanupTests
