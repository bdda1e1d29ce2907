# Prediction tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach lib {spec dickson ngspice devices inputs predict} { source [file join $root tool lib $lib.tcl] }

# Predict tt_27 from the tables that make tables builds
set tables [file join $root build tables]
set spec [spec::load [file join $root signoff vpp_pump_pvt.limits.toml] $root]
set inputs [inputs::load $root vpp_pump sky130]
set tt [predict::figures $spec tt_27 $inputs $tables]
proc value {figs name} { lindex [dict get $figs $name] 0 }
proc near {a b {rel 1e-6}} { expr {abs($a - $b) <= $rel * abs($b)} }
set sizes [dict get $inputs params pump_stage]
set mim [devices::mim [devices::load $tables tt_27 mim]]
set ca [dict get $mim ca_f_per_um2]
set cp [dict get $mim cp_f_per_um]

# By hand from the MIM table at tt_27, C = ca 30 x 30 + cp 2 (30 + 30).
test stage_capacitance_by_hand {} -body {
    near [value $tt c_stage] [expr {1e12 * ($ca * 900 + $cp * 120)}]
} -result 1
test stage_capacitance_near_the_kit_formula {2.00 fF/um2 x 30.15^2 = 1.818045 pF within 0.1 %} -body {
    near [value $tt c_stage] 1.818045 1e-3
} -result 1
test stage_capacitance_follows_cap_corner {ss_120 has cap high: 2.23 x 30.245^2 = 2.0399 pF} -body {
    near [value [predict::figures $spec ss_120 $inputs $tables] c_stage] 2.0399149 1e-3
} -result 1

# V_oc = VDD + 6 alpha VDD - V_d6 - V_last, and VDD + 6 alpha VDD = 1.2 + 6 x 0.95 x 1.2 = 8.04 V.
test v_oc_by_hand {} -body {
    near [value $tt v_oc] [expr {8.04 - [value $tt v_d6] - [value $tt v_last]}]
} -result 1

# V_out = V_oc - 6 I / (f C) at 10 uA and 100 MHz.
test v_out_at_10ua_by_hand {} -body {
    near [value $tt v_out_load] [expr {[value $tt v_oc] - 6 * 10e-6 / (100e6 * 1e-12 * [value $tt c_stage])}]
} -result 1
test output_diode_drop_near_the_native_estimate {V_last 0.904 V at 8/1 um and 10 uA; 18 um runs lower in density} -body {
    expr {[value $tt v_last] > 0.85 && [value $tt v_last] < 1.0}
} -result 1

# trip = 0.6 x 8.8 = 5.28 V, and with six pumping capacitors ceiling = 5.28 / (7 x 1.2) = 62.857 %.
test trip_by_hand {} -body { near [value $tt v_trip] 5.28 } -result 1
test ceiling_by_hand {} -body { near [value $tt eff_ceiling] 62.857143 } -result 1

# room = min(5.6 - 5.28, 5.28 - 5.0) = 0.28 V.
test trip_room_by_hand {} -body { near [value $tt trip_room] 280.0 } -result 1

# The open-loop ripple is 10 uA for 0.56 of a 10 ns period into C_L + C_out.
test ripple_open_by_hand {} -body {
    near [value $tt ripple_open] [expr {1e3 * 0.56 * 10e-6 / (100e6 * (10e-12 + 1e-12 * [value $tt c_out]))}]
} -result 1
test every_figure_is_a_number {} -body {
    set bad {}
    dict for {name f} $tt { if {![string is double -strict [lindex $f 0]]} { lappend bad $name } }
    set bad
} -result {}

# Refuse bad inputs
# A corner without tables must fail instead of taking a neighbouring corner's values.
test corner_without_tables_fails {tables of tt_27 only; sf_27 asked} -setup {
    set only [file join [tcltest::temporaryDirectory] tables_tt_only]
    file delete -force $only
    file mkdir $only
    file copy [file join $tables tt_27] $only
} -body {
    predict::figures $spec sf_27 $inputs $only
} -cleanup {
    file delete -force $only
} -returnCodes error -match glob -result {*sf_27*}
test corner_the_spec_lacks_fails {} -body {
    predict::figures $spec xx_99 $inputs $tables
} -returnCodes error -match glob -result {*xx_99*}
test missing_design_file_fails {} -body {
    inputs::load $root no_such_design sky130
} -returnCodes error -match glob -result {*no_such_design.tcl*}
test estimate_that_is_no_number_fails {} -body {
    set bad_inputs $inputs
    dict set bad_inputs estimate alpha ninety
    predict::figures $spec tt_27 $bad_inputs $tables
} -returnCodes error -match glob -result {*alpha*no number*}

# Run pumpsize predict
test predict_prints_name_value_unit {} -body {
    set out [exec [info nameofexecutable] [file join $root tool pumpsize.tcl] predict \
        --spec [file join $root signoff vpp_pump.limits.toml] --corner tt_27]
    regexp -line {^v_trip = 5.28 V$} $out
} -result 1
test predict_without_corner_fails {} -body {
    catch {exec [info nameofexecutable] [file join $root tool pumpsize.tcl] predict \
        --spec [file join $root signoff vpp_pump.limits.toml] 2>@1} out
    string match {*--corner is missing*} $out
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
