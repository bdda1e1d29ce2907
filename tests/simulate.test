# Simulation deck tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach lib {spec ngspice predict report simulate} { source [file join $root tool lib $lib.tcl] }
set spec [spec::load [file join $root signoff vpp_pump.limits.toml] $root]
set ss [spec::corner $spec ss_120]
set nets [list [file join $root build netlist pump_core.spice]]

# Build the decks
test deck_keeps_the_title_and_takes_the_corner {} -body {
    set d [split [simulate::deck $root open ss_120 $ss 10e-6 16e-12 $nets] \n]
    list [string match open:* [lindex $d 0]] [expr {[lsearch -regexp $d {parameters_fet_ss\.spice}] > 0}] \
        [expr {[lsearch -regexp $d {^\.param vdd=1.2 iload=10e-6 cload=1e-11 fclk=100000000\.0 vref=0\.6 cout=16e-12$}] > 0}] \
        [expr {[lsearch -regexp $d {^\.include .*pump_core\.spice$}] > 0}]
} -result {1 1 1 1}
test deck_without_its_netlist_fails {} -body {
    simulate::deck $root open ss_120 $ss 10e-6 16e-12 [list [file join $root build netlist absent.spice]]
} -returnCodes error -match glob -result {*no netlist*absent.spice*}
test deck_of_a_missing_bench_fails {} -body {
    simulate::deck $root no_such_bench ss_120 $ss 10e-6 16e-12 $nets
} -returnCodes error -match glob -result {*no_such_bench.spice*}

# Read the CSV back through report
test csv_reads_back_through_report {} -setup {
    set path [file join [tcltest::temporaryDirectory] sim.csv]
    set f [open $path w]
    puts -nonewline $f [simulate::csv [list {name v_out_load corner tt_27 view schematic value 5.47} \
        {name ripple_open corner ss_120 view schematic value 3.38}]]
    close $f
} -body {
    set rows [report::read_simulated $path]
    list [llength $rows] [dict get [lindex $rows 1] name] [dict get [lindex $rows 1] value]
} -cleanup { file delete $path } -result {2 ripple_open 3.38}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
