# Report tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tool lib report.tcl]
set cases [file join [file dirname [info script]] cases report]

test lines_are_name_equals_value_unit {} -body {
    report::lines {v_oc {5.996 V why} n_burst {2 {} why}}
} -result "v_oc = 5.996 V\nn_burst = 2"

# Check the error's sign
# 6.0 against 5.0 is +20 %, and 4.0 against 5.0 is -20 %.
test error_over_is_positive {} -body { report::error_pct 6.0 5.0 } -result 20.0
test error_under_is_negative {} -body { report::error_pct 4.0 5.0 } -result -20.0
test error_against_zero_fails {} -body { report::error_pct 1.0 0 } -returnCodes error -match glob -result {*undefined*}

# Read the simulated CSV
test good_csv_is_read {} -body {
    set rows [report::read_simulated [file join $cases good.csv]]
    list [llength $rows] [dict get [lindex $rows 1] corner] [dict get [lindex $rows 1] value]
} -result {2 ss_120 5.61}
test missing_csv_fails {} -body {
    report::read_simulated [file join $cases absent.csv]
} -returnCodes error -match glob -result {*cannot read*}
test wrong_header_fails {} -body {
    report::read_simulated [file join $cases wrong_header.csv]
} -returnCodes error -match glob -result {*header*}
test short_line_fails {} -body {
    report::read_simulated [file join $cases short_line.csv]
} -returnCodes error -match glob -result {*line 3 has 3 fields*}
test garbled_value_fails {} -body {
    report::read_simulated [file join $cases garbled_value.csv]
} -returnCodes error -match glob -result {*'5.7x'*no number*}
test header_only_fails {} -body {
    report::read_simulated [file join $cases header_only.csv]
} -returnCodes error -match glob -result {*no simulated figure*}

# Compare predictions with simulation
set predictions {tt_27 {v_oc {6.0 V a}} ss_120 {v_oc {5.7 V b}}}
test table_puts_prediction_beside_simulation {} -body {
    lindex [split [report::table $predictions [report::read_simulated [file join $cases good.csv]]] \n] end
} -result {| v_oc (V) | ss_120 | schematic | 5.7 | 5.61 | +1.6 |}
test table_with_unpredicted_figure_fails {} -body {
    report::table $predictions [list {name ripple_reg corner tt_27 view schematic value 30}]
} -returnCodes error -match glob -result {*predicts no figure ripple_reg*}
test table_with_unpredicted_corner_fails {} -body {
    report::table $predictions [list {name v_oc corner sf_27 view schematic value 5.9}]
} -returnCodes error -match glob -result {*no prediction at corner sf_27*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
