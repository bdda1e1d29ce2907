# Open bench post script and prediction tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach lib {spec corners dickson ngspice devices inputs predict size runlog openloop} {
    source [file join $root tool lib $lib.tcl]
}
set cases [file join $root tests cases open]
set runs [file join $cases runs]
set work [file join $root build test_open_post]
file delete -force $work
file mkdir $work

# Run the post script as signoff runs it, from the root with the run's variables
proc post {run corner vdd {predictions good}} {
    global env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [file join $::runs $run]
    set env(SIGNOFF_CORNER) $corner
    set env(SIGNOFF_VDD) $vdd
    try {
        return [exec [info nameofexecutable] [file join $::root benches open_post.tcl] \
            --predictions [file join $::cases $predictions.predictions]]
    } finally {
        foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} { unset -nocomplain env($name) }
        array set env $saved
    }
}

# Take the printed figure
proc err_pct {args} {
    set out [post {*}$args]
    if {![regexp -line {^vout_err_pct = (\S+)$} $out -> value]} {
        return "no vout_err_pct in: $out"
    }
    return $value
}

# ---- hand-computed errors

# tt_27 at 1.2 V is predicted at 5.5 V. A simulated 5.0 V gives 100 x 0.5 / 5.0 = 10 %, and 6.05 V
# on the other side 100 x 0.55 / 6.05 = 9.0909 %.
test simulated_under_the_prediction {} -body {
    err_pct under tt_27 1.2
} -result 10.0000
test simulated_over_the_prediction {} -body {
    err_pct over tt_27 1.2
} -result 9.0909

# At 1.0 V tt_27 is predicted at 4.4 V, and 4.125 V gives 100 x 0.275 / 4.125 = 6.6667 %.
test prediction_at_the_least_supply {} -body {
    err_pct one_volt tt_27 1.0
} -result 6.6667

# A chain bench log of the signoff run: 5.373163 V against 5.5 V is 100 x 0.126837 / 5.373163
# = 2.3606 %.
test whole_bench_log_is_read {} -body {
    err_pct real tt_27 1.2
} -result 2.3606
test meas_line_with_its_window_is_read {} -body {
    err_pct meas tt_27 1.2
} -result 10.0000
test supply_written_otherwise_is_the_same_supply {1.20 and 1 as signoff may pass them} -body {
    list [err_pct under tt_27 1.20] [err_pct one_volt tt_27 1]
} -result {10.0000 6.6667}
test printed_lines {} -body {
    post under ss_120 1.2
} -result "open_post: ss_120 at 1.2 V, vout_open predicted 5.600000 V, simulated 5.000000 V\nvout_err_pct = 12.0000"

# ---- a run that cannot be judged fails

foreach {stem run message} {
    no_log no_log {open_post: runlog: no run log */no_log/run.log}
    empty_log empty {open_post: runlog: */empty/run.log is empty}
    garbled_value garbled_value {open_post: runlog: */garbled_value/run.log line 1 prints vout_open = '5.3x', no number}
    garbled_line garbled_line {open_post: runlog: */garbled_line/run.log line 1 is garbled: vout_open measurement failed}
    missing_figure missing_figure {open_post: runlog: */missing_figure/run.log prints no vout_open}
    twice twice {open_post: runlog: */twice/run.log prints vout_open 2 times (lines 1, 3)}
    zero zero {open_post: openloop: a simulated figure of 0 leaves the error undefined}
} {
    test run_${stem}_fails {} -body [list post $run tt_27 1.2] -returnCodes error -match glob -result $message
}
test run_folder_absent_fails {} -body {
    post absent tt_27 1.2
} -returnCodes error -match glob -result {open_post: runlog: no run log */absent/run.log}

# ---- no prediction for the run

test corner_without_a_prediction_fails {} -body {
    post under ff_m40 1.2
} -returnCodes error -match glob -result {open_post: openloop: */good.predictions has no prediction for ff_m40 at 1.2 V (it holds tt_27 1.2 V, tt_27 1 V, ss_120 1.2 V)}
test supply_without_a_prediction_fails {ss_120 is predicted at 1.2 V alone} -body {
    post under ss_120 1.0
} -returnCodes error -match glob -result {*has no prediction for ss_120 at 1.0 V*}
test supply_just_past_the_tolerance_fails {} -body {
    post under tt_27 1.200002
} -returnCodes error -match glob -result {*has no prediction for tt_27 at 1.200002 V*}
test supply_garbled_fails {} -body {
    post under tt_27 1.2V
} -returnCodes error -match glob -result {open_post: openloop: the supply '1.2V' is no number}
test variables_unset_fail {} -body {
    set saved [array get env SIGNOFF_*]
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} { unset -nocomplain env($name) }
    try {
        exec [info nameofexecutable] [file join $root benches open_post.tcl]
    } finally {
        array set env $saved
    }
} -returnCodes error -result {open_post: SIGNOFF_DIR is not set (signoff sets it for a post script)}

# ---- a garbled predictions file fails

foreach {stem message} {
    no_header {open_post: openloop: */no_header.predictions line 2 is not the header 'corner vdd_v vout_open_v ripple_open_mv': tt_27*}
    header_only {open_post: openloop: */header_only.predictions holds no prediction}
    short_row {open_post: openloop: */short_row.predictions line 3 has 3 fields, not 4: *}
    bad_number {open_post: openloop: */bad_number.predictions line 3: vout_open '5.5V' is no number}
    twice {open_post: openloop: */twice.predictions line 4 gives tt_27 at 1.2 V a second time}
    bad_corner {open_post: openloop: */bad_corner.predictions line 3: 'TT-27' is no corner name}
    absent {open_post: openloop: cannot read the predictions */absent.predictions}
} {
    test predictions_${stem}_fail {} -body [list post under tt_27 1.2 $stem] -returnCodes error \
        -match glob -result $message
}

# ---- the committed predictions

set spec [spec::load [file join $root signoff vpp_pump.toml] $root]
set inputs [inputs::load $root vpp_pump sky130]
set tables [file join $root build tables]

# The line step of 0.2 V from the corners' 1.2 V gives 1.0 V, and a corner already at the least
# supply is written once.
test supplies_are_own_and_least {} -body {
    openloop::supplies $spec 0.2
} -result {{tt_27 1.2} {tt_27 1.0} {ss_120 1.2} {ss_120 1.0} {ff_m40 1.2} {ff_m40 1.0}}
test supply_at_the_least_is_written_once {} -body {
    openloop::supplies $spec 0.0
} -result {{tt_27 1.2} {ss_120 1.2} {ff_m40 1.2}}

# Each row is predict::figures' v_out_load and ripple_open at that supply
test rows_follow_predict {} -body {
    set bad {}
    foreach r [openloop::rows $spec $inputs $tables] {
        lassign $r corner vdd vout ripple
        set f [predict::figures $spec $corner $inputs $tables $vdd]
        if {$vout != [lindex [dict get $f v_out_load] 0] || $ripple != [lindex [dict get $f ripple_open] 0]} {
            lappend bad "$corner $vdd"
        }
    }
    set bad
} -result {}

# A lower supply lowers the prediction, and the corner's own supply gives predict's own figures.
# The switched output stage still reaches the trip point at 1.0 V (6.12 V predicted at tt_27), so
# the regulation figures stay.
test least_supply_predicts_less {} -body {
    set own [predict::figures $spec tt_27 $inputs $tables]
    set same [predict::figures $spec tt_27 $inputs $tables 1.2]
    set low [predict::figures $spec tt_27 $inputs $tables 1.0]
    list [expr {[lindex [dict get $own v_out_load] 0] == [lindex [dict get $same v_out_load] 0]}] \
        [expr {[lindex [dict get $low v_out_load] 0] < [lindex [dict get $own v_out_load] 0]}] \
        [dict exists $low ripple_reg] [dict exists $own ripple_reg]
} -result {1 1 1 1}
test garbled_supply_fails {} -body {
    predict::figures $spec tt_27 $inputs $tables 1.0V
} -returnCodes error -result {predict: a supply of '1.0V' V is no positive number}
test committed_predictions_read_back {} -body {
    set rows [openloop::read [file join $root benches open.predictions]]
    list [llength $rows] [lmap r $rows { lrange $r 0 1 }]
} -result {6 {{tt_27 1.2} {tt_27 1.0} {ss_120 1.2} {ss_120 1.0} {ff_m40 1.2} {ff_m40 1.0}}}
test command_twice_gives_the_same_bytes {} -body {
    foreach name {a b} {
        exec [info nameofexecutable] [file join $root tool pumpsize.tcl] open-predictions \
            --spec [file join $root signoff vpp_pump.toml] --out [file join $work $name.predictions]
    }
    set f [open [file join $work a.predictions] rb]; set a [read $f]; close $f
    set f [open [file join $work b.predictions] rb]; set b [read $f]; close $f
    list [expr {$a eq $b}] [string match "# generated by tool/pumpsize.tcl open-predictions *; do not edit\n*" $a]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
