# Design check tests
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach lib {corners check} { source [file join $root tool lib $lib.tcl] }

# Build one corner's figures
proc figs {room_mv budget_mv v_out v_trip} {
    dict create trip_room [list $room_mv mV] trip_budget [list $budget_mv mV] \
        v_out_load [list $v_out V] v_trip [list $v_trip V]
}

# 280 mV of room less 146 mV of budget is 0.134 V, and 5.72 V less 5.28 V is 0.44 V.
test margins_by_hand {} -body {
    set m [check::margins [figs 280 146 5.72 5.28]]
    list [format %.3f [dict get $m trip_budget_margin]] [format %.2f [dict get $m regulation_reach_margin]]
} -result {0.134 0.44}

# Check each bound from both sides
test budget_just_over_room_fails {} -body {
    lindex [check::verdict [dict create tt_27 [check::margins [figs 280 280.1 5.72 5.28]]]] 0 3
} -result 0
test budget_just_under_room_passes {} -body {
    lindex [check::verdict [dict create tt_27 [check::margins [figs 280 279.9 5.72 5.28]]]] 0 3
} -result 1
test pump_just_short_of_trip_fails {} -body {
    lindex [check::verdict [dict create tt_27 [check::margins [figs 280 146 5.2799 5.28]]]] 1 3
} -result 0
test pump_just_past_trip_passes {} -body {
    lindex [check::verdict [dict create tt_27 [check::margins [figs 280 146 5.2801 5.28]]]] 1 3
} -result 1

# Check the worst corner in both orders
test worst_corner_decides {ss_120 fails, given second} -body {
    set v [check::verdict [dict create tt_27 [check::margins [figs 280 146 5.72 5.28]] \
        ss_120 [check::margins [figs 280 300 5.72 5.28]]]]
    lrange [lindex $v 0] 1 1
} -result ss_120
test worst_corner_decides_either_order {ss_120 fails, given first} -body {
    set v [check::verdict [dict create ss_120 [check::margins [figs 280 300 5.72 5.28]] \
        tt_27 [check::margins [figs 280 146 5.72 5.28]]]]
    list [lindex $v 0 1] [lindex $v 0 3]
} -result {ss_120 0}
test report_fails_when_one_item_fails {} -body {
    lindex [check::report {{trip_budget_margin tt_27 0.1 1} {regulation_reach_margin ss_120 -0.01 0}}] 1
} -result 0

# Run pumpsize check on the tables of build/tables
proc pumpsize_check {project} {
    set status [catch {exec [info nameofexecutable] [file join $project tool pumpsize.tcl] check \
        --spec [file join $project signoff vpp_pump.limits.toml] \
        --tables [file join $::root build tables] 2>@1} out]
    return [list $status $out]
}
test committed_design_passes_the_check {} -body {
    lindex [pumpsize_check $root] 0
} -result 0

# A divider gain of 9.4 puts the trip at 0.6 x 9.4 = 5.64 V, above the 5.6 V band.
test trip_above_the_band_fails_the_check {} -setup {
    set tmp [file join [tcltest::temporaryDirectory] check_project]
    file delete -force $tmp
    file mkdir $tmp
    foreach d {tool design signoff} { file copy [file join $root $d] $tmp }
    set f [open [file join $tmp design vpp_pump.tcl] a]
    puts $f {dict set design::estimate divider_gain 9.4}
    close $f
} -body {
    lassign [pumpsize_check $tmp] status out
    list $status [string match {*trip_budget_margin*FAIL*} $out]
} -cleanup {
    file delete -force $tmp
} -result {1 1}
test missing_spec_fails_the_check {} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tool pumpsize.tcl] check \
        --spec [file join $root signoff absent.limits.toml] 2>@1} out]
    list $status [string match {*absent.limits.toml*} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
