# Suite runner tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Run tests/all.tcl on case files
proc run_all {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] {*}$args 2>@1} out]
    return [list $status $out]
}
test runner_fails_a_skipped_test_by_name {} -body {
    lassign [run_all tests/cases/runner/skips_one.test] status out
    list $status \
        [regexp -line {^FAIL skips_one:never_runs skipped \(constraint never_true\)$} $out] \
        [regexp -line {^1 passed, 1 failed$} $out]
} -result {1 1 1}
test runner_fails_an_unnamed_skip {} -body {
    lassign [run_all tests/cases/runner/skips_unnamed.test] status out
    list $status [regexp -line {: 1 tests skipped but 0 named \(1 by never_true\)$} $out] \
        [regexp -line {^1 passed, 1 failed$} $out]
} -result {1 1 1}
test runner_names_each_failed_test {} -body {
    lassign [run_all tests/cases/runner/fails_two.test] status out
    list $status [lsearch -all -inline -regexp [split $out \n] {^FAIL }] \
        [regexp -line {^1 passed, 2 failed$} $out]
} -result {1 {{FAIL fails_two:first_fails} {FAIL fails_two:second_fails}} 1}
test runner_passes_a_file_without_skips {} -body {
    run_all tests/cases/runner/passes.test
} -result {0 {ran  tests/cases/runner/passes.test: 2 tests, 0 failed
2 passed, 0 failed}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
