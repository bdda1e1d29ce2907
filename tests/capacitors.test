# Output capacitor plate tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach lib {spec corners dickson ngspice devices inputs predict size ratings} { source [file join $root tool lib $lib.tcl] }

set config [file join $root signoff vpp_pump.toml]
set spec [spec::load $config $root]
set design [size::design $root vpp_pump [dict get $spec kit]]
set tables [file join $root build tables]
set work [file join $root build test_capacitors]
file delete -force $work
file mkdir $work
if {![file isdirectory $tables]} {
    puts stderr "capacitors.test: no $tables; run make tables"
    exit 1
}
puts "capacitors.test: tables $tables"

# Size the design
set result [size::run $spec $tables $design]
set plate [dict get $result steps plate]
set mim sky130_fd_pr__cap_mim_m3_1

# Size with another MIM rating in the kit
proc run_with_mim_rating {ranges} {
    set d $::design
    if {$ranges eq ""} {
        dict unset d kit ratings $::mim
    } else {
        dict set d kit ratings $::mim $ranges
    }
    return [size::run $::spec $::tables $d]
}

# ---- the design's choice by hand

# VPP reaches 5.6 V (vout_max) and the least supply is 1.2 - 0.2 = 1.0 V, so a unit on VDD sees
# 4.6 V, 0.4 V inside the kit's 5.0 V. A unit of a series pair sees 2.8 V. The ripple takes 23
# units on VDD, 23 x 900 = 20700 um2, and the pairs 92 units, 82800 um2.
test plate_figures_by_hand {} -body {
    lmap c [dict get $plate candidates] {
        list [dict get $c plate] [format %.3f [dict get $c v_unit]] [dict get $c units] \
            [format %.0f [dict get $c area]]
    }
} -result {{vdd 4.600 23 20700} {pair 2.800 92 82800}}
test plate_chosen_is_vdd_and_written {} -body {
    list [dict get $plate plate] [dict get $plate rating] \
        [dict get $result sizes pump_core cout_plate] [dict get $result sizes pump_core cout_units]
} -result {vdd 5.0 vdd 23}
test least_vdd_is_the_corners_least_less_the_line_step {} -body {
    set ctx [size::context $spec $tables $design]
    lassign [capacitors::least_vdd $ctx] corner low least
    list $corner [format %.3f $low] [format %.3f $least]
} -result {tt_27 1.200 1.000}

# The 0.2 V line step reaches VPP by C_out / (C_out + 10 pF + 9.4 fF), with 23 units at each
# corner's unit (tests/size.test): ss_120 23 x 2.039905 = 46.91782 pF gives 0.824172, tt_27
# 23 x 1.818048 = 41.81510 pF 0.806860 and ff_m40 23 x 1.607880 = 36.98124 pF 0.786992.
test coupling_by_hand {} -body {
    set c [dict get $plate coupling]
    list [lindex [dict get $plate worst_coupling] 0] \
        [lmap corner {tt_27 ss_120 ff_m40} { format %.5f [dict get $c $corner] }]
} -result {ss_120 {0.80686 0.82417 0.78699}}
test coupling_is_printed_with_the_step {} -body {
    llength [lsearch -all -glob [dict get $result lines] "*vdd *4.600 *+0.400 *23 *20700 *0.824 (165 mV)"]
} -result 1
test middle_level_is_printed {} -body {
    llength [lsearch -all -glob [dict get $result lines] "*middle net must be held at half of VPP (2.800 V*"]
} -result 1

# ---- just past the rating

# A unit on VDD at 5.6 V less a least VDD of 0.6 V sits at the 5.0 V rating. 1 nV more takes the
# pairs and 1 nV less keeps VDD.
test vdd_just_past_the_rating_takes_pairs {} -body {
    dict get [capacitors::pick_plate [capacitors::candidates 5.6 [expr {0.6 - 1e-9}] 23 30.0] 5.0] plate
} -result pair
test vdd_just_inside_the_rating_holds {} -body {
    dict get [capacitors::pick_plate [capacitors::candidates 5.6 [expr {0.6 + 1e-9}] 23 30.0] 5.0] plate
} -result vdd

# With VPP at 10 V and VDD at 0 V a unit on VDD sees 10 V, and one of a pair 5 V.
test pair_just_inside_the_rating_holds {} -body {
    dict get [capacitors::pick_plate [capacitors::candidates [expr {10.0 - 2e-9}] 0.0 23 30.0] 5.0] plate
} -result pair
test pair_just_past_the_rating_fails {} -body {
    capacitors::pick_plate [capacitors::candidates [expr {10.0 + 2e-9}] 0.0 23 30.0] 5.0
} -returnCodes error -match glob -result {size: no plate of C_out keeps a unit within its 5 V (vdd 10.000 V, pair 5.000 V across a unit)}

# The kit's rating is read, not built in: at 4.59 V a unit on VDD (4.6 V) is past it, at 4.61 V
# within.
test kit_rating_just_under_the_vdd_unit_takes_pairs {} -body {
    set r [run_with_mim_rating {v {0 4.59}}]
    list [dict get $r sizes pump_core cout_plate] [dict get $r sizes pump_core cout_units]
} -result {pair 92}
test kit_rating_just_over_the_vdd_unit_keeps_vdd {} -body {
    set r [run_with_mim_rating {v {0 4.61}}]
    list [dict get $r sizes pump_core cout_plate] [dict get $r sizes pump_core cout_units]
} -result {vdd 23}

# ---- least area, either order

test least_area_first {} -body {
    dict get [capacitors::pick_plate {{plate a v_unit 1.0 area 50} {plate b v_unit 1.0 area 100}} 5.0] plate
} -result a
test least_area_second {} -body {
    dict get [capacitors::pick_plate {{plate a v_unit 1.0 area 100} {plate b v_unit 1.0 area 50}} 5.0] plate
} -result b
test least_area_past_the_rating_is_passed_over {} -body {
    dict get [capacitors::pick_plate {{plate a v_unit 5.1 area 50} {plate b v_unit 1.0 area 100}} 5.0] plate
} -result b

# ---- a missing rating fails

test kit_without_a_mim_rating_fails {} -body {
    run_with_mim_rating ""
} -returnCodes error -match glob -result {size: the output capacitor's plate needs the kit's rating of sky130_fd_pr__cap_mim_m3_1 across a unit: ratings: no rating of v for sky130_fd_pr__cap_mim_m3_1 (the kit rates no such device)}
test kit_mim_rating_without_v_fails {} -body {
    run_with_mim_rating {vds {0 5.0} source lower}
} -returnCodes error -match glob -result {size: the output capacitor's plate needs the kit's rating of sky130_fd_pr__cap_mim_m3_1 across a unit: *}
test design_without_the_own_capacitance_fails {} -body {
    set d $design
    dict unset d estimate c_vpp_own_f
    size::run $spec $tables $d
} -returnCodes error -match glob -result {*has no estimate c_vpp_own_f*}

# ---- overrides of the plate

test override_to_pairs_with_an_even_count_holds {} -body {
    set sizes [dict get $result sizes]
    set o {pump_core.cout_plate {pair "why"} pump_core.cout_units {92 "why"}}
    lassign [size::apply_overrides $sizes $o 0.005] s
    list [dict get $s pump_core cout_plate] [dict get $s pump_core cout_units]
} -result {pair 92}
test override_to_pairs_with_an_odd_count_fails {} -body {
    size::apply_overrides [dict get $result sizes] {pump_core.cout_plate {pair "why"}} 0.005
} -returnCodes error -match glob -result {*cout_units 23: series pairs take an even count*}
test override_to_an_unknown_plate_fails {} -body {
    size::apply_overrides [dict get $result sizes] {pump_core.cout_plate {vss "why"}} 0.005
} -returnCodes error -match glob -result {*pump_core.cout_plate: 'vss' is none of vdd, pair*}

# ---- pump_core's output capacitance

# A unit of 30 x 30 um at 2 fF/um2 and 0.1 fF/um is 1800 + 12 = 1812 fF, so 8 units on VDD give
# 14.496 pF and 8 units in pairs a quarter, 3.624 pF.
test c_out_on_vdd_and_in_pairs {} -body {
    set m {ca_f_per_um2 2e-15 cp_f_per_um 0.1e-15}
    lmap p {vdd pair} {
        format %.3f [expr {1e12 * [predict::c_out_f [dict create cout_units 8 cout_w 30 cout_l 30 cout_plate $p] $m]}]
    }
} -result {14.496 3.624}
test c_out_of_an_unknown_plate_fails {} -body {
    predict::c_out_f {cout_units 8 cout_w 30 cout_l 30 cout_plate top} {ca_f_per_um2 2e-15 cp_f_per_um 0}
} -returnCodes error -match glob -result {*cout_plate 'top' is neither vdd nor pair*}
test c_out_without_a_plate_fails {} -body {
    predict::c_out_f {cout_units 8 cout_w 30 cout_l 30} {ca_f_per_um2 2e-15 cp_f_per_um 0}
} -returnCodes error -match glob -result {*pump_core has no cout_plate*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
