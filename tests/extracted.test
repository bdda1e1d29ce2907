# Extracted report tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach lib {spec ngspice runlog simulate} { source [file join $root tool lib $lib.tcl] }
set cases [file join $root tests cases extracted]
set config [file join $root signoff vpp_pump.toml]
set spec [spec::load $config $root]
set work [file join $root build test_extracted]
file delete -force $work
file mkdir $work

# Collect a fixture tree as rows of name corner view value
proc collected {tree} {
    lmap r [simulate::collect $::spec [file join $::cases $tree]] {
        list [dict get $r name] [dict get $r corner] [dict get $r view] [dict get $r value]
    }
}

# Run pumpsize on a fixture tree, as make report-extracted does
proc pumpsize {args} {
    exec [info nameofexecutable] [file join $::root tool pumpsize.tcl] {*}$args
}
proc report {tree pending} {
    set csv [file join $::work $tree.csv]
    pumpsize extracted --spec $::config --runs [file join $::cases $tree] --out $csv
    pumpsize report --spec $::config --simulated $csv --pending [file join $::cases $pending]
}

# ---- the figures of the plain corner folders

# The open bench's vout_open and ripple_open_mv become v_out_load and ripple_open, at the corners
# in the specification's order. tt_27_vdd_1.0 (4.0 V, 9.9 mV) and the stage bench are passed over.
test figures_of_the_three_corners {} -body {
    collected good
} -result {{v_out_load tt_27 extracted 5.7} {ripple_open tt_27 extracted 1.1} {v_out_load ss_120 extracted 5.7} {ripple_open ss_120 extracted 3.0} {v_out_load ff_m40 extracted 5.7} {ripple_open ff_m40 extracted 1.1}}
test names_are_those_of_the_open_bench {the schematic report's names} -body {
    list [dict get $simulate::extracted open] [dict get $simulate::benches open figures]
} -result {{vout_open v_out_load ripple_open_mv ripple_open} {vout_open v_out_load ripple_open_mv ripple_open}}

# ---- a tree that cannot be read fails

test bench_folder_missing_fails {} -body {
    collected no_bench
} -returnCodes error -match glob -result {simulate: no folder */no_bench/open of the open bench (signoff run writes it when the bench is in the configuration)}
test corner_with_an_at_folder_alone_fails {} -body {
    collected at_only
} -returnCodes error -match glob -result {simulate: no folder */at_only/open/ff_m40 of the open bench at ff_m40 (the bench's folder holds: ff_m40_vdd_1.0, ss_120, tt_27)}
test corner_without_a_log_fails {} -body {
    collected no_log
} -returnCodes error -match glob -result {simulate: the open bench at ss_120: runlog: no run log */no_log/open/ss_120/run.log}
test corner_without_a_figure_fails {} -body {
    collected no_figure
} -returnCodes error -match glob -result {simulate: the open bench at ss_120: runlog: */no_figure/open/ss_120/run.log prints no ripple_open_mv}
test garbled_figure_fails {} -body {
    collected garbled
} -returnCodes error -match glob -result {simulate: the open bench at ff_m40: runlog: */garbled/open/ff_m40/run.log line 1 prints vout_open = 'nan', no number}
test command_on_a_missing_tree_fails_and_writes_nothing {} -body {
    set csv [file join $work none.csv]
    list [catch {pumpsize extracted --spec $config --runs [file join $cases absent] --out $csv} message] \
        [string match {pumpsize: simulate: no folder */absent/open of the open bench*} $message] [file exists $csv]
} -result {1 1 0}

# ---- the report of the extracted view

# The fixture's ripple at ss_120 is 3.0 mV against a prediction near 1 mV, far past 20 %, and
# every other figure lies within a few per cent of its prediction.
test listed_extracted_miss_passes {} -body {
    set out [report good pending_listed]
    list [regexp -line {^miss ripple_open_ss_120_extracted: } $out] \
        [regexp -line {^note miss:report:ripple_open_ss_120 is not judged here: the table holds no schematic figure$} $out] \
        [regexp -line {^report: 6 figures, 5 within their limits, 1 listed miss\(es\), 0 failed$} $out] \
        [regexp -line {^\| ripple_open \(mV\) \| ss_120 \| extracted \| } $out]
} -result {1 1 1 1}
test unlisted_extracted_miss_fails {} -body {
    catch {report good pending_unlisted} message
    list [regexp -line {^FAIL ripple_open_ss_120_extracted: .*, not listed in } $message] \
        [string match {*pumpsize: report: 1 figure(s) disagree with *pending_unlisted: ripple_open_ss_120_extracted} $message]
} -result {1 1}
test listed_miss_within_its_limit_fails {} -body {
    catch {report good pending_stale} message
    list [regexp -line {^FAIL miss:report:v_out_load_tt_27_extracted is listed but is within its limit} $message] \
        [string match {*disagree with *pending_stale: v_out_load_tt_27_extracted} $message]
} -result {1 1}
test csv_is_the_one_report_reads {} -body {
    set f [open [file join $work good.csv]]
    set lines [split [string trim [read $f]] \n]
    close $f
    list [lindex $lines 0] [lindex $lines 4] [llength $lines]
} -result {name,corner,view,value ripple_open,ss_120,extracted,3.0 7}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
