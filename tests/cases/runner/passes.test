# Every test passes
package require tcltest
namespace import ::tcltest::*
test runs {} -body { expr {1 + 1} } -result 2
test runs_too {} -body { expr {2 + 2} } -result 4
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
