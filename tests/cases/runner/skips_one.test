# One test passes and one is skipped
package require tcltest
namespace import ::tcltest::*
testConstraint never_true 0
test runs {} -body { expr {1 + 1} } -result 2
test never_runs {} -constraints never_true -body { expr {1 + 1} } -result 2
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
