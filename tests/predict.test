# Tests of tool/lib/inputs.tcl and tool/lib/predict.tcl, and of `pumpsize predict`: figures at
# tt_27 against hand calculations from the committed inputs, and bad inputs, which must fail.
# Run from the project root: tclsh tests/predict.test
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach lib {spec dickson inputs predict} { source [file join $root tool lib $lib.tcl] }
set spec [spec::load [file join $root signoff vpp_pump_pvt.limits.toml] $root]
set inputs [inputs::load $root vpp_pump sky130]
set tt [predict::figures $spec tt_27 $inputs]
proc value {figs name} { lindex [dict get $figs $name] 0 }
proc near {a b} { expr {abs($a - $b) <= 1e-6 * abs($b)} }

# Hand calculations from design/vpp_pump.params, design/vpp_pump.tcl and the kit's MIM figures:
# C = 2.00 fF/um2 x (30 + 0.15)^2 um2 = 1.818045 pF (nom), 2.23 x 30.245^2 = 2.23 x 914.760025 = 2.0399149 pF (high).
test mim_nominal_by_hand {} -body { near [predict::mim_f $inputs 30.0 30.0 nom] 1.818045e-12 } -result 1
test mim_high_by_hand {} -body { near [predict::mim_f $inputs 30.0 30.0 high] 2.0399149e-12 } -result 1
test stage_capacitance_follows_cap_corner {ss_120 has cap high} -body {
    near [value [predict::figures $spec ss_120 $inputs] c_stage] 2.0399149
} -result 1
# V_oc = 1.2 + 5 x 0.95 x 1.2 - 0.904 = 5.996 V
test v_oc_by_hand {} -body { near [value $tt v_oc] 5.996 } -result 1
# V_out = 5.996 - 5 x 10 uA / (100 MHz x 1.818045 pF) = 5.996 - 0.2750208 = 5.7209792 V
test v_out_at_10ua_by_hand {} -body { near [value $tt v_out_load] 5.7209792 } -result 1
# 45 uA (row load45_min's at): 5.996 - 5 x 45e-6 / (1e8 x 1.818045e-12) = 4.7584063 V
test v_out_at_45ua_by_hand {} -body { near [value $tt v_out_heavy] 4.7584063 } -result 1
# trip = 0.6 x 8.8 = 5.28 V; ceiling = 5.28 / (6 x 1.2) = 73.333 %
test trip_by_hand {} -body { near [value $tt v_trip] 5.28 } -result 1
test ceiling_by_hand {} -body { near [value $tt eff_ceiling] 73.333333 } -result 1
# room = min(5.6 - 5.28, 5.28 - 5.0) = 0.28 V
test trip_room_by_hand {} -body { near [value $tt trip_room] 280.0 } -result 1
test every_figure_is_a_number {} -body {
    set bad {}
    dict for {name f} $tt { if {![string is double -strict [lindex $f 0]]} { lappend bad $name } }
    set bad
} -result {}

# A corner the inputs have no estimate for is an error, not a neighbour's value (DR-09).
test corner_without_estimate_fails {sf_27 has no V_last yet} -body {
    predict::figures $spec sf_27 $inputs
} -returnCodes error -match glob -result {*v_last_v/sf_27*}
test corner_the_spec_lacks_fails {} -body {
    predict::figures $spec xx_99 $inputs
} -returnCodes error -match glob -result {*xx_99*}
test missing_design_file_fails {} -body {
    inputs::load $root no_such_design sky130
} -returnCodes error -match glob -result {*no_such_design.tcl*}
test estimate_that_is_no_number_fails {} -body {
    set bad_inputs $inputs
    dict set bad_inputs estimate alpha ninety
    predict::figures $spec tt_27 $bad_inputs
} -returnCodes error -match glob -result {*alpha*no number*}

# The command line prints name = value unit lines and refuses a missing option.
test predict_prints_name_value_unit {} -body {
    set out [exec [info nameofexecutable] [file join $root tool pumpsize.tcl] predict \
        --spec [file join $root signoff vpp_pump.limits.toml] --corner tt_27]
    lsearch -inline -regexp [split $out \n] {^v_oc = }
} -result {v_oc = 5.996 V}
test predict_without_corner_fails {} -body {
    catch {exec [info nameofexecutable] [file join $root tool pumpsize.tcl] predict \
        --spec [file join $root signoff vpp_pump.limits.toml] 2>@1} out
    string match {*--corner is missing*} $out
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
