# Report tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool lib spec.tcl]
source [file join $root tool lib ngspice.tcl]
source [file join $root tool lib report.tcl]
set cases [file join $root tests cases report]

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

# Reject values that string is double takes
foreach {stem value} {nan nan minus_nan -nan upper_nan NaN inf inf minus_inf -inf upper_inf Inf
        infinity infinity hex 0x10} {
    test value_${stem}_fails "line 3 holds $value" -body {
        report::read_simulated [file join $cases value_$stem.csv]
    } -returnCodes error -result "report: [file join $cases value_$stem.csv] line 3: value of v_oc '$value' is no number"
}
foreach {stem value} {overflow 1e999 minus_overflow -1e999} {
    test value_${stem}_fails "line 3 holds $value, past the largest double" -body {
        report::read_simulated [file join $cases value_$stem.csv]
    } -returnCodes error -result "report: [file join $cases value_$stem.csv] line 3: value of v_oc '$value' is out of range"
}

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

# Take the limits from the specification's prediction rows
test limits_come_from_predict_vout_and_predict_ripple {} -body {
    report::limits [spec::load [file join $root signoff vpp_pump.toml] $root]
} -result {stage_drop {predict_vout 20} v_out_load {predict_vout 20} ripple_open {predict_ripple 20}}
test limits_without_predict_ripple_fail {} -body {
    report::limits {rows {predict_vout {max 20}}}
} -returnCodes error -match glob -result {*no row predict_ripple with a max*ripple_open*}
test limits_with_a_nan_max_fail {} -body {
    report::limits {rows {predict_vout {max 20} predict_ripple {max nan}}}
} -returnCodes error -match glob -result {*max of row predict_ripple 'nan' is no number*}

# Judge the errors just inside and just past 20 %
# Every simulated ripple is 1.0 mV. 1.199 gives 100 x 0.199 / 1.0 = +19.9 % at tt_27, 1.201 gives
# +20.1 % at ss_120, 0.801 gives -19.9 % at ff_m40 and 0.799 gives -20.1 % at fs_27.
set edges {tt_27 {ripple_open {1.199 mV a}} ss_120 {ripple_open {1.201 mV a}}
    ff_m40 {ripple_open {0.801 mV a}} fs_27 {ripple_open {0.799 mV a}}}
set limits {ripple_open {predict_ripple 20}}
proc judge {csv pending {predictions ""} {limits ""}} {
    if {$predictions eq ""} { set predictions $::edges }
    if {$limits eq ""} { set limits $::limits }
    report::verdict $predictions [report::read_simulated [file join $::cases $csv]] $limits \
        [report::read_pending [file join $::cases $pending]] pending
}
test unlisted_edges_fail_past_the_limit_only {+20.1 and -20.1 fail, +19.9 and -19.9 pass} -body {
    lindex [judge edges.csv pending_none] 1
} -result {ripple_open_ss_120 ripple_open_fs_27}
test unlisted_miss_is_named_with_its_error {} -body {
    lrange [split [lindex [judge edges.csv pending_none] 0] \n] 0 1
} -result {{FAIL ripple_open_ss_120: +20.1 % against at most 20 % of predict_ripple, not listed in pending} {FAIL ripple_open_fs_27: -20.1 % against at most 20 % of predict_ripple, not listed in pending}}
test listed_edges_pass_as_listed_misses {} -body {
    lassign [judge edges.csv pending_edges] lines failed
    list $failed [split $lines \n]
} -result {{} {{miss ripple_open_ss_120: +20.1 % against at most 20 % of predict_ripple, listed in pending} {miss ripple_open_fs_27: -20.1 % against at most 20 % of predict_ripple, listed in pending} {report: 4 figures, 2 within their limits, 2 listed miss(es), 0 failed}}}
test listed_miss_within_the_limit_fails {+19.9 % at tt_27 is listed} -body {
    lassign [judge edges.csv pending_gone] lines failed
    list $failed [lindex [split $lines \n] 0]
} -result {ripple_open_tt_27 {FAIL miss:report:ripple_open_tt_27 is listed but is within its limit (+19.9 % against at most 20 % of predict_ripple), so drop its row from pending}}
test listed_miss_absent_from_the_table_fails {} -body {
    lassign [judge edges.csv pending_absent] lines failed
    list $failed [regexp {FAIL miss:report:vout_open_tt_27 is listed but the table holds no such figure} $lines]
} -result {vout_open_tt_27 1}
test limit_follows_the_specification {a limit of 10 % fails +19.9 and -19.9 as well} -body {
    lindex [judge edges.csv pending_edges $edges {ripple_open {predict_ripple 10}}] 1
} -result {ripple_open_tt_27 ripple_open_ff_m40}
test figure_without_a_limit_fails {} -body {
    judge edges.csv pending_none $edges {v_out_load {predict_vout 20}}
} -returnCodes error -match glob -result {*no row of the specification limits the error of ripple_open*}

# Name the misses of each view
# 1.199 against 1.0 at tt_27 in the extracted view is +19.9 %.
test extracted_miss_is_not_judged_on_the_schematic_table {} -body {
    lassign [judge edges.csv pending_extracted] lines failed
    list $failed [regexp {note miss:report:ripple_open_tt_27_extracted is not judged here} $lines]
} -result {{} 1}
test extracted_miss_is_judged_on_the_extracted_table {} -body {
    lassign [judge extracted.csv pending_extracted] lines failed
    list $failed [regexp {FAIL miss:report:ripple_open_tt_27_extracted is listed but is within its limit} $lines]
} -result {ripple_open_tt_27_extracted 1}
test schematic_misses_are_not_judged_on_the_extracted_table {} -body {
    regexp -all {note miss:report:ripple_open_(ss_120|fs_27) is not judged here} [lindex [judge extracted.csv pending_extracted] 0]
} -result 2
test unknown_view_fails {} -body {
    judge unknown_view.csv pending_none
} -returnCodes error -match glob -result {*view 'layout'*}
test figure_given_twice_fails {} -body {
    judge twice.csv pending_none
} -returnCodes error -match glob -result {*ripple_open at tt_27 (schematic) twice*}

# Read the pending list
test pending_rows_are_read_by_name {} -body {
    dict keys [report::read_pending [file join $cases pending_edges]]
} -result {ripple_open_ss_120 ripple_open_fs_27}
test pending_of_the_project_names_ci_corners {} -body {
    set odd {}
    foreach name [dict keys [report::read_pending [file join $root signoff pending]]] {
        if {![regexp {^[a-z_]+_(tt_27|ss_120|ff_m40)(_extracted)?$} $name]} { lappend odd $name }
    }
    set odd
} -result {}
test missing_pending_fails {} -body {
    report::read_pending [file join $cases absent_pending]
} -returnCodes error -match glob -result {*cannot read the pending list*absent_pending}
test pending_that_is_a_folder_fails {} -body {
    report::read_pending $cases
} -returnCodes error -match glob -result {*cannot read the pending list*}
test pending_row_without_reason_fails {} -body {
    report::read_pending [file join $cases pending_no_reason]
} -returnCodes error -match glob -result {*line 2 is no miss:report:FIGURE_CORNER row*}
test pending_row_without_colon_fails {} -body {
    report::read_pending [file join $cases pending_no_colon]
} -returnCodes error -match glob -result {*line 2 is no miss:report:FIGURE_CORNER row*}
test pending_row_with_bad_name_fails {} -body {
    report::read_pending [file join $cases pending_bad_name]
} -returnCodes error -match glob -result {*line 2 is no miss:report:FIGURE_CORNER row*}
test pending_row_given_twice_fails {} -body {
    report::read_pending [file join $cases pending_twice]
} -returnCodes error -match glob -result {*lists miss:report:ripple_open_ss_120 twice (line 3)*}

# Run pumpsize report on the tables of make tables
# cli.csv gives 7.5 V and 100 mV at tt_27, so the predicted ripple of 1.081 mV is -98.9 % off and
# the predicted 7.482 V -0.2 % (tests/predict.test works both out by hand). The 7.5 V stays within
# 20 % for any prediction from 6.25 to 9.375 V.
proc pumpsize_report {args} {
    set cmd [list [info nameofexecutable] [file join $::root tool pumpsize.tcl] report \
        --spec [file join $::root signoff vpp_pump.toml] --simulated [file join $::cases cli.csv] {*}$args]
    set code 0
    if {[catch {exec {*}$cmd 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out]
}
test report_with_listed_miss_exits_0 {} -body {
    lassign [pumpsize_report --pending [file join $cases pending_cli]] code out
    list $code [regexp {(?n)^miss ripple_open_tt_27: -9\d\.\d % .*listed in} $out] [regexp {(?n)^report: 2 figures, 1 within their limits, 1 listed miss\(es\), 0 failed$} $out]
} -result {0 1 1}
test report_with_unlisted_miss_exits_1 {} -body {
    lassign [pumpsize_report --pending [file join $cases pending_none]] code out
    list $code [regexp {(?n)^FAIL ripple_open_tt_27: .*not listed in} $out] \
        [regexp {(?n)^pumpsize: report: 1 figure\(s\) disagree with .*pending_none: ripple_open_tt_27$} $out]
} -result {1 1 1}
test report_with_listed_misses_gone_exits_1 {v_out_load is within its limit and ss_120 is not in cli.csv} -body {
    lassign [pumpsize_report --pending [file join $cases pending_cli_gone]] code out
    list $code [regexp {(?n)^pumpsize: report: 2 figure\(s\) disagree with .*: v_out_load_tt_27, ripple_open_ss_120$} $out]
} -result {1 1}
test report_reads_signoff_pending_by_default {the tt_27 ripple is judged against signoff/pending} -body {
    lassign [pumpsize_report] code out
    regexp {(?n)^(miss|FAIL) ripple_open_tt_27: .* in signoff/pending$} $out
} -result 1
test report_without_pending_exits_1 {} -body {
    lassign [pumpsize_report --pending [file join $cases absent_pending]] code out
    list $code [string match {*cannot read the pending list*absent_pending} $out]
} -result {1 1}
test report_with_garbled_pending_exits_1 {} -body {
    lassign [pumpsize_report --pending [file join $cases pending_no_reason]] code out
    list $code [string match {*line 2 is no miss:report:FIGURE_CORNER row*} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
