# Worst corner tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tool lib corners.tcl]

# Pick the worst value
test lower_bound_takes_least_value {least of three, least given last} -body {
    corners::worst min {tt_27 5.3 ss_120 5.4 ff_m40 5.1}
} -result {ff_m40 5.1}
test lower_bound_takes_least_value_either_order {least given first} -body {
    corners::worst min {ff_m40 5.1 ss_120 5.4 tt_27 5.3}
} -result {ff_m40 5.1}
test upper_bound_takes_greatest_value {greatest given last} -body {
    corners::worst max {tt_27 5.3 ff_m40 5.1 ss_120 5.4}
} -result {ss_120 5.4}
test upper_bound_takes_greatest_value_either_order {greatest given first} -body {
    corners::worst max {ss_120 5.4 ff_m40 5.1 tt_27 5.3}
} -result {ss_120 5.4}
test lower_bound_with_negative_values {sign matters: -2 is less than -1} -body {
    corners::worst min {a -1 b -2 c 0}
} -result {b -2}
test tie_keeps_first_corner {equal values: the first corner in order} -body {
    corners::worst max {tt_27 1.0 ss_120 1.0}
} -result {tt_27 1.0}
test single_corner_is_its_own_worst {one value} -body {
    corners::worst min {tt_27 42}
} -result {tt_27 42}
test row_with_both_bounds_gives_both {trip_mc has min and max} -body {
    corners::worst_for_row {figure trip.vtrip min 5.0 max 5.6} {tt_27 5.30 ss_120 5.35 ff_m40 5.25}
} -result {min {ff_m40 5.25} max {ss_120 5.35}}
test row_with_upper_bound_only {ripple has max only} -body {
    corners::worst_for_row {figure reg.ripple_mv max 50} {tt_27 30 ss_120 45 ff_m40 40}
} -result {max {ss_120 45}}

# Refuse bad input
test empty_values_fail {} -body {
    corners::worst min {}
} -returnCodes error -match glob -result {*no values*}
test garbled_value_fails {} -body {
    corners::worst max {tt_27 5.3 ss_120 abc}
} -returnCodes error -match glob -result {*abc*ss_120*no number*}
test unknown_bound_fails {} -body {
    corners::worst least {tt_27 5.3}
} -returnCodes error -match glob -result {*min or max*}
test row_without_bound_fails {} -body {
    corners::worst_for_row {figure x.y} {tt_27 1}
} -returnCodes error -match glob -result {*neither min nor max*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
