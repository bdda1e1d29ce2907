# Two tests fail
package require tcltest
namespace import ::tcltest::*
test first_fails {} -body { expr {1 + 1} } -result 3
test runs {} -body { expr {1 + 1} } -result 2
test second_fails {} -body { expr {2 + 2} } -result 5
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
