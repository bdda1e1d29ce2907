# Stage study tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join [makeDirectory study_decks] chain.sp]

# Write a deck and return its enable window end
proc enable_end {args} {
    global root out
    file delete $out
    exec tclsh [file join $root benches study chain_study.tcl] {*}[lreplace $args 4 3 $out] 2>@1
    set f [open $out]; set deck [read $f]; close $f
    set ends {}
    foreach {line end} [regexp -all -inline -line {^meas tran \w+_enable max \S+ from=0 to=(\S+)$} $deck] {
        lappend ends $end
    }
    set ends [lsort -unique $ends]
    if {[llength $ends] != 1} { error "expected one enable window end, got '$ends'" }
    return [lindex $ends 0]
}
set chain {st_v1 st_v1 st_v1 st_v1 st_v1}

# End the window 50 periods after the ramp
test ramp_200_ends_with_bench {2 + 200 + 50 periods} -body {
    enable_end tt_27 $chain 10 200
} -result 2520n
test ramp_201_ends_one_period_later {just past the bench's ramp} -body {
    enable_end tt_27 $chain 10 201
} -result 2530n
test ramp_300_takes_own_window {ramp's window longer than the bench's} -body {
    enable_end tt_27 $chain 10 300
} -result 3520n

# Keep at least the bench's window
test ramp_0_takes_bench_window {no ramp} -body {
    enable_end tt_27 $chain 10 0
} -result 2520n
test ramp_100_takes_bench_window {ramp's window shorter than the bench's} -body {
    enable_end tt_27 $chain 10 100
} -result 2520n
test ramp_199_takes_bench_window {just short of the bench's ramp} -body {
    enable_end tt_27 $chain 10 199
} -result 2520n

# Fit the window in the run
test window_at_run_end_passes {648 + 52 = 700 periods} -body {
    enable_end tt_27 $chain 10 648
} -result 7000n
test window_past_run_end_fails {649 + 52 = 701 periods} -body {
    enable_end tt_27 $chain 10 649
} -returnCodes error -match glob -result {*ends at period 701, after the run's 700 periods*}
test longer_run_takes_long_ramp {1,000-cycle ramp in 1,100 periods} -body {
    enable_end tt_27 $chain 10 1000 50 50 1100
} -result 10520n

# Refuse bad input
test garbled_ramp_fails {} -body {
    enable_end tt_27 $chain 10 2oo
} -returnCodes error -match glob -result {*RAMP_CYCLES must be a whole number*2oo*}
test negative_ramp_fails {} -body {
    enable_end tt_27 $chain 10 -5
} -returnCodes error -match glob -result {*RAMP_CYCLES must be a whole number*}
test missing_ramp_fails {} -body {
    enable_end tt_27 $chain 10 {}
} -returnCodes error -match glob -result {*RAMP_CYCLES must be a whole number*}
test garbled_periods_fails {} -body {
    enable_end tt_27 $chain 10 200 50 50 7x0
} -returnCodes error -match glob -result {*PERIODS must be a whole number*}
test unknown_corner_fails {} -body {
    enable_end xx_99 $chain 10 200
} -returnCodes error -match glob -result {*xx_99*}

# Read a run's log
proc figures {log} {
    global root
    exec python3 [file join $root benches study figures.py] X tt_27 [file join $root tests cases study $log] 2>@1
}

# Name the worst kind at enable
test worst_enable_on_nw {nw 691 mV over pw 690 mV} -body {
    lindex [split [figures nw_worst.txt] \n] 1
} -result {X    tt_27   enable peak nw 691 mV at 1000 ns (pw 1366 nw 1000 dnw 920 sub 1020 native 1015)}
test worst_enable_on_pw {pw 691 mV over nw 690 mV} -body {
    lindex [split [figures pw_worst.txt] \n] 1
} -result {X    tt_27   enable peak pw 691 mV at 1366 ns (pw 1366 nw 1000 dnw 920 sub 1020 native 1015)}
test figures_in_mv {enable and steady of each kind, then the output} -body {
    lindex [split [figures nw_worst.txt] \n] 0
} -result {X    tt_27     690   321   691   373   185 -1634  -879 -2666  -814 -1120 5.619984}

# Refuse a run without figures
test stopped_run_fails {collapsed time step} -body {
    figures stopped.txt
} -returnCodes error -match glob -result {*stopped: Timestep too small*}
test missing_output_fails {} -body {
    figures no_vout.txt
} -returnCodes error -match glob -result {*no vout in*}
test garbled_figure_fails {nw_steady = failed} -body {
    figures garbled.txt
} -returnCodes error -match glob -result {*no nw_steady in*}
test missing_peak_time_fails {nw_enable without at=} -body {
    figures no_peak_time.txt
} -returnCodes error -match glob -result {*no nw_enable in*}
test missing_log_fails {} -body {
    figures absent.txt
} -returnCodes error -match glob -result {*stopped: no log*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
