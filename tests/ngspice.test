# Ngspice runner tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool lib ngspice.tcl]
set work [file join $root build test_ngspice]
file delete -force $work
set tt {name tt_27 process tt temp 27 res nom cap nom}
set ss {name ss_120 process ss temp 120 res high cap high}

# Build the model headers
test header_of_ss_120_takes_its_process_res_and_cap {} -body {
    set h [ngspice::header $ss]
    list [regexp {parameters_fet_ss\.spice} $h] [regexp {parameters_res_high\.spice} $h] \
        [regexp {parameters_cap_high\.spice} $h] [regexp {res_high__cap_high\.spice} $h] [regexp {\.temp 120} $h]
} -result {1 1 1 1 1}
test header_nominal_takes_typical_rescap {} -body {
    regexp {rescap/res_typical__cap_typical\.spice} [ngspice::header $tt]
} -result 1
test header_with_mismatch_switches_it_on {} -body {
    list [regexp {MC_MM_SWITCH=1} [ngspice::header $tt 1 7]] [regexp {seed=7} [ngspice::header $tt 1 7]]
} -result {1 1}
test header_unknown_process_fails {} -body {
    ngspice::header {name x process zz temp 27}
} -returnCodes error -match glob -result {*unknown process 'zz'*}
test header_unknown_res_fails {} -body {
    ngspice::header {name x process tt temp 27 res mid cap nom}
} -returnCodes error -match glob -result {*res must be nom, high or low*}

# Run a divider of 3 k over 1 k from 1.2 V, which gives 0.3 V and 0.3 mA by hand
proc divider_deck {name} {
    return "$name\n[ngspice::header $::tt]\nv1 a 0 1.2\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\nlet i_ma = -1000*i(v1)\nprint vb i_ma\n.endc\n.end\n"
}
test values_by_hand {} -body {
    set logs [ngspice::run [list [dict create name div dir [file join $work div] deck [divider_deck div]]]]
    set v [ngspice::values [dict get $logs div] {vb i_ma}]
    list [expr {abs([dict get $v vb] - 0.3) < 1e-9}] [expr {abs([dict get $v i_ma] - 0.3) < 1e-9}]
} -result {1 1}
test each_run_has_its_folder_and_one_thread {} -body {
    set f [open [file join $work div .spiceinit]]
    set init [read $f]
    close $f
    list [file exists [file join $work div div.spiceinit]] [string trim $init]
} -result {0 {set num_threads=1}}
# Lower the worker count with JOBS
# Four workers stay unless JOBS is a smaller whole number: 2 gives 2, 9 and 'x' give 4.
# The environment is the process's own, so JOBS is put back after each reading.
proc workers_with {jobs} {
    set had [info exists ::env(JOBS)]
    if {$had} { set saved $::env(JOBS) }
    set ::env(JOBS) $jobs
    set i [interp create]
    $i eval [list source [file join $::root tool lib ngspice.tcl]]
    set n [$i eval {set ngspice::workers}]
    interp delete $i
    if {$had} { set ::env(JOBS) $saved } else { unset ::env(JOBS) }
    return $n
}
test jobs_lowers_the_workers {} -body {
    list [workers_with 2] [workers_with 9] [workers_with x] [workers_with 0]
} -result {2 4 4 4}
test more_jobs_than_workers_all_run {} -body {
    set jobs {}
    foreach i {1 2 3 4 5 6 7} {
        lappend jobs [dict create name j$i dir [file join $work many j$i] deck [divider_deck j$i]]
    }
    set logs [ngspice::run $jobs]
    set n 0
    dict for {name log} $logs { if {[dict get [ngspice::values $log vb] vb] == 0.3} { incr n } }
    set n
} -result 7
test failing_run_is_an_error_naming_its_deck {} -body {
    set bad "bad\n[ngspice::header $::tt]\nxm d g 0 0 no_such_model W=1 L=1\nv1 d 0 1\nv2 g 0 1\n.control\nop\n.endc\n.end\n"
    ngspice::run [list [dict create name bad dir [file join $work bad] deck $bad] \
        [dict create name good dir [file join $work good] deck [divider_deck good]]]
} -returnCodes error -match glob -result {*1 run(s) failed*bad.spice*}
test missing_value_is_an_error {} -body {
    ngspice::values [file join $work div div.log] {vb no_such_value}
} -returnCodes error -match glob -result {*prints no no_such_value*}
test value_that_is_no_number_is_an_error {} -setup {
    set f [open [file join $work garbled.log] w]
    puts $f "vb = 0.3abc"
    close $f
} -body {
    ngspice::values [file join $work garbled.log] vb
} -returnCodes error -match glob -result {*'0.3abc', no number*}

test job_without_deck_fails {} -body {
    ngspice::run [list {name x dir /tmp}]
} -returnCodes error -match glob -result {*has no deck*}

# Reject values that string is double takes
set values_log [file join $root tests cases report values.out]
test good_value_of_a_log_is_read {} -body {
    ngspice::values $values_log v_good
} -result {v_good 3.000000e-01}
foreach {name value} {v_nan nan v_minus_nan -nan v_upper_nan NaN v_inf inf v_minus_inf -inf
        v_upper_inf Inf v_infinity infinity v_hex 0x10} {
    test value_${name}_is_an_error "$name = $value" -body {
        ngspice::values $values_log [list v_good $name]
    } -returnCodes error -result "ngspice: $values_log prints $name = '$value', no number"
}
foreach {name value} {v_overflow 1e999 v_minus_overflow -1.5e999} {
    test value_${name}_is_an_error "$name = $value, past the largest double" -body {
        ngspice::values $values_log $name
    } -returnCodes error -result "ngspice: $values_log prints $name = '$value', out of range"
}

# Read tables as wrdata writes them
test table_is_read {} -setup {
    set f [open [file join $work t.txt] w]
    puts $f " 0.0 1.0\n 0.5 2.0"
    close $f
} -body { ngspice::table [file join $work t.txt] 2 } -result {{0.0 1.0} {0.5 2.0}}
test truncated_table_fails {} -setup {
    set f [open [file join $work cut.txt] w]
    puts $f " 0.0 1.0\n 0.5"
    close $f
} -body { ngspice::table [file join $work cut.txt] 2 } -returnCodes error -match glob -result {*line 2 has 1 fields, not 2*}
test garbled_table_fails {} -setup {
    set f [open [file join $work nan.txt] w]
    puts $f " 0.0 x1.0"
    close $f
} -body { ngspice::table [file join $work nan.txt] 2 } -returnCodes error -match glob -result {*'x1.0' is no number*}
foreach {name value why} {nan nan {no number} inf inf {no number} minus_inf -inf {no number} overflow 1e999 {out of range}} {
    test table_with_${name}_fails {} -setup {
        set f [open [file join $work $name.txt] w]
        puts $f " 0.0 1.0\n 0.5 $value"
        close $f
    } -body {
        ngspice::table [file join $work $name.txt] 2
    } -returnCodes error -match glob -result "*line 2: '$value' is $why"
}
test empty_table_fails {} -setup {
    close [open [file join $work empty.txt] w]
} -body { ngspice::table [file join $work empty.txt] 2 } -returnCodes error -match glob -result {*holds no rows*}
test missing_table_fails {} -body {
    ngspice::table [file join $work absent.txt] 2
} -returnCodes error -match glob -result {*no table*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
