# Runner case: a suite that stops after one case, where it needs the kit
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
test runner-kit-1 {passes} -body { expr {1 + 1} } -result 2
if {![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    error "no kit under $env(PDK_ROOT)"
}
test runner-kit-2 {needs the kit} -body { file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2] } -result 1
test runner-kit-3 {needs the kit} -body { file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech] } -result 1
test runner-kit-4 {needs the kit} -body { file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref] } -result 1
cleanupTests
