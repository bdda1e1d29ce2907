# One test is skipped with the skip lines turned off
package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv -verbose {body error}
testConstraint never_true 0
test runs {} -body { expr {1 + 1} } -result 2
test never_runs {} -constraints never_true -body { expr {1 + 1} } -result 2
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
