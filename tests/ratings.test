# Device rating tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach lib {spec corners dickson ngspice devices inputs size ratings} { source [file join $root tool lib $lib.tcl] }

set kit [dict get [inputs::design $root vpp_pump sky130] kit]
set table [ratings::of_kit $kit]
set work [file join $root build test_ratings]
file delete -force $work
file mkdir $work
puts "ratings.test: kit [dict get $kit name], [dict size $table] rated devices"

set mim sky130_fd_pr__cap_mim_m3_1
set nvt sky130_fd_pr__nfet_05v0_nvt
set hvn sky130_fd_pr__nfet_g5v0d10v5
set hvp sky130_fd_pr__pfet_g5v0d10v5
set lvn sky130_fd_pr__nfet_01v8_lvt
set lvp sky130_fd_pr__pfet_01v8_lvt
set xhp sky130_fd_pr__res_xhigh_po_0p35
proc near {a b} { expr {abs($a - $b) <= 1e-9} }

# ---- the kit's ranges

# The ranges as the device pages give them, the PMOS ones with the pages' signs
test kit_ranges_as_the_pages_give_them {} -body {
    lmap {device quantity} [list $mim v $nvt vds $nvt vgs $nvt vbs $hvn vds $hvn vgs $hvn vbs \
        $hvp vds $hvp vgs $hvp vbs $lvn vds $lvn vgs $lvn vbs $lvp vds $lvp vgs $lvp vbs $xhp v] {
        ratings::range $table $device $quantity
    }
} -result [list {0 5.0} {0 5.5} {0 5.5} {-5.5 0.3} {0 11.0} {0 5.5} {-5.5 0} {-11.0 0} {-5.5 0} {0 5.5} \
    {0 1.95} {0 1.95} {-1.95 0.3} {-1.95 0} {-1.95 0} {-0.1 1.95} {0 5.0}]
test every_project_device_is_rated {} -body {
    lmap device [dict get $kit devices] { expr {[dict exists $table $device] ? [continue] : $device} }
} -result {}

# The source of each FET, the lower terminal for an NMOS and the higher for a PMOS
test kit_sources {} -body {
    lmap device [list $nvt $hvn $hvp $lvn $lvp] { ratings::source $table $device }
} -result {lower lower higher lower higher}

# ---- just past each rating

# Judge a voltage by the sign of its margin
proc verdict {device quantity v} {
    expr {[ratings::margin $::table $device $quantity $v] >= 0 ? "in" : "out"}
}

# 1 mV inside and outside each edge, both signs across a two-terminal device
test mim_across_just_past {} -body {
    lmap v {4.999 5.001 -4.999 -5.001} { verdict $mim v $v }
} -result {in out in out}
test xhigh_po_across_just_past {} -body {
    lmap v {4.999 5.001 -4.999 -5.001} { verdict $xhp v $v }
} -result {in out in out}
test native_vbs_just_past {} -body {
    lmap v {-5.499 -5.501 0.299 0.301} { verdict $nvt vbs $v }
} -result {in out in out}
test native_vds_and_vgs_just_past {} -body {
    lmap v {5.499 5.501 0.001 -0.001} { list [verdict $nvt vds $v] [verdict $nvt vgs $v] }
} -result {{in in} {out out} {in in} {out out}}
test hv_nfet_just_past {} -body {
    list [lmap v {10.999 11.001 0.001 -0.001} { verdict $hvn vds $v }] \
        [lmap v {5.499 5.501 0.001 -0.001} { verdict $hvn vgs $v }] \
        [lmap v {-5.499 -5.501 -0.001 0.001} { verdict $hvn vbs $v }]
} -result {{in out in out} {in out in out} {in out in out}}
test hv_pfet_just_past {negative VDS and VGS, positive VBS} -body {
    list [lmap v {-10.999 -11.001 -0.001 0.001} { verdict $hvp vds $v }] \
        [lmap v {-5.499 -5.501 -0.001 0.001} { verdict $hvp vgs $v }] \
        [lmap v {5.499 5.501 0.001 -0.001} { verdict $hvp vbs $v }]
} -result {{in out in out} {in out in out} {in out in out}}
test lv_nfet_just_past {} -body {
    list [lmap v {1.949 1.951 0.001 -0.001} { verdict $lvn vds $v }] \
        [lmap v {1.949 1.951 0.001 -0.001} { verdict $lvn vgs $v }] \
        [lmap v {-1.949 -1.951 0.299 0.301} { verdict $lvn vbs $v }]
} -result {{in out in out} {in out in out} {in out in out}}
test lv_pfet_just_past {} -body {
    list [lmap v {-1.949 -1.951 -0.001 0.001} { verdict $lvp vds $v }] \
        [lmap v {-1.949 -1.951 -0.001 0.001} { verdict $lvp vgs $v }] \
        [lmap v {1.949 1.951 -0.099 -0.101} { verdict $lvp vbs $v }]
} -result {{in out in out} {in out in out} {in out in out}}

# The margin is the distance to the nearer edge in V: VBS -5.501 V on the native is 1 mV out,
# +0.2 V is 0.1 V in (0.3 - 0.2, nearer than 0.2 + 5.5), and 4.0 V across a MIM is 1.0 V in.
test margin_values_by_hand {} -body {
    list [near [ratings::margin $table $nvt vbs -5.501] -0.001] \
        [near [ratings::margin $table $nvt vbs 0.2] 0.1] \
        [near [ratings::margin $table $mim v -4.0] 1.0] \
        [near [ratings::margin $table $nvt vds -2.0 1] 3.5]
} -result {1 1 1 1}

# A magnitude is judged against the edge of greater magnitude, 11.0 V for the HV PMOS's VDS.
test magnitude_just_past_either_sign {} -body {
    list [lmap v {10.999 11.001 -10.999 -11.001} { format %.3f [ratings::margin $table $hvp vds $v 1] }] \
        [lmap v {5.499 -5.501} { format %.3f [ratings::margin $table $nvt vds $v 1] }]
} -result {{0.001 -0.001 0.001 -0.001} {0.001 -0.001}}

# ---- the worst margin, either order

# On the native's VBS, -5.0 V is 0.5 V in, -2.0 V is 2.3 V in and +0.2 V is 0.1 V in, so +0.2 V is
# the worst. Of -5.4 V (0.1 V in) and 0 V (0.3 V in), -5.4 V is.
test worst_margin_either_order {} -body {
    set a [ratings::worst $table $nvt vbs {-5.0 -2.0 0.2}]
    set b [ratings::worst $table $nvt vbs {0.2 -2.0 -5.0}]
    set c [ratings::worst $table $nvt vbs {-5.4 0.0}]
    set d [ratings::worst $table $nvt vbs {0.0 -5.4}]
    list [lindex $a 0] [lindex $b 0] [lindex $c 0] [lindex $d 0] \
        [near [lindex $a 1] 0.1] [near [lindex $c 1] 0.1]
} -result {0.2 0.2 -5.4 -5.4 1 1}
test worst_margin_outside_either_order {5.2 V is 0.2 V out, 6.0 V is 1.0 V out} -body {
    list [lindex [ratings::worst $table $mim v {5.2 6.0 4.0}] 0] \
        [lindex [ratings::worst $table $mim v {4.0 6.0 5.2}] 0]
} -result {6.0 6.0}

# ---- the source of a FET that conducts both ways

# Judge a native diode held between two levels, its body at VSS and its source by the kit's rule
proc native_pick {from to} {
    set levels [dict create p [list $from $from] q [list $to $to]]
    set stress [ratings::diode_stress $levels p q vss [ratings::source $::table $::nvt]]
    lassign [ratings::judge $::table $::nvt [dict create a $stress] vds] m quantity v
    list [expr {$m >= 0 ? "in" : "out"}] [format %.3f $m] $quantity [format %.3f $v]
}

# Between 5.501 and 6.501 V the source is the 5.501 V terminal, so VBS is -5.501 V, 1 mV past
# -5.5 V, and VDS 1.0 V is 4.5 V in. The body sits 6.501 V under the other terminal, which the
# table bounds only through VBS - VDS = -6.501 V (within -11 V). Either order gives the same.
test native_source_lower_just_past {} -body {
    native_pick 5.501 6.501
} -result {out -0.001 vbs -5.501}
test native_source_lower_swapped {} -body {
    native_pick 6.501 5.501
} -result {out -0.001 vbs -5.501}

# Between 5.499 and 6.499 V, VBS is -5.499 V, 1 mV in, in either order.
test native_source_lower_just_inside {} -body {
    list [native_pick 5.499 6.499] [native_pick 6.499 5.499]
} -result {{in 0.001 vbs -5.499} {in 0.001 vbs -5.499}}

# Between 1.0 and 6.499 V, VBS is -1.0 V (4.5 V in) and VDS 5.499 V (1 mV in), a point the table
# accepts although the body sits 6.499 V under the higher terminal.
test native_far_terminal_bounded_through_vds {} -body {
    list [native_pick 1.0 6.499] [native_pick 6.499 1.0]
} -result {{in 0.001 vds 5.499} {in 0.001 vds 5.499}}

# A PMOS takes the higher terminal. Between 1.0 and 3.0 V with the body at VSS, VBS is -3.0 V,
# and by the NMOS rule it would be -1.0 V.
test diode_stress_source_higher_by_hand {} -body {
    set levels [dict create p {1.0 1.0} q {3.0 3.0}]
    list [dict get [ratings::diode_stress $levels p q vss higher] vbs] \
        [dict get [ratings::diode_stress $levels q p vss higher] vbs] \
        [dict get [ratings::diode_stress $levels p q vss lower] vbs]
} -result {{-3.0 -3.0} {-3.0 -3.0} {-1.0 -1.0}}
test diode_stress_with_garbled_source_fails {} -body {
    ratings::diode_stress [dict create p {1.0 1.0} q {3.0 3.0}] p q vss drain
} -returnCodes error -result {ratings: source 'drain' is none of lower, higher}

# ---- missing or garbled input

test quantity_without_rating_fails {} -body {
    ratings::range $table $mim vbs
} -returnCodes error -result {ratings: no rating of vbs for sky130_fd_pr__cap_mim_m3_1 (it rates v)}
test device_without_rating_fails {} -body {
    ratings::margin $table sky130_fd_pr__nfet_01v8 vgs 1.0
} -returnCodes error -result {ratings: no rating of vgs for sky130_fd_pr__nfet_01v8 (the kit rates no such device)}
test garbled_voltage_fails {} -body {
    ratings::margin $table $nvt vbs 5V
} -returnCodes error -match glob -result {*vbs of sky130_fd_pr__nfet_05v0_nvt '5V' is not a number*}
test no_voltages_fail {} -body {
    ratings::worst $table $nvt vbs {}
} -returnCodes error -match glob -result {*no voltages of vbs*}
test kit_without_ratings_fails {} -body {
    ratings::of_kit [dict remove $kit ratings]
} -returnCodes error -result {ratings: the kit sky130 lists no device ratings}
test kit_with_unknown_quantity_fails {} -body {
    ratings::of_kit [dict replace $kit ratings [list $mim {vdd {0 5.0}}]]
} -returnCodes error -match glob -result {*rates 'vdd'*}
test kit_with_reversed_range_fails {} -body {
    ratings::of_kit [dict replace $kit ratings [list $nvt {source lower vbs {0.3 -5.5}}]]
} -returnCodes error -match glob -result {*vbs range runs from 0.3 to -5.5 V*}
test kit_with_garbled_number_fails {} -body {
    ratings::of_kit [dict replace $kit ratings [list $nvt {source lower vbs {-5.5 0.3V}}]]
} -returnCodes error -match glob -result {*vbs max '0.3V' is not a number*}
test kit_with_one_bound_fails {} -body {
    ratings::of_kit [dict replace $kit ratings [list $nvt {source lower vbs -5.5}]]
} -returnCodes error -match glob -result {*vbs range '-5.5' is no {min max}*}
test kit_fet_without_source_fails {} -body {
    ratings::of_kit [dict replace $kit ratings [list $nvt {vds {0 5.5} vbs {-5.5 0.3}}]]
} -returnCodes error -match glob -result {*nfet_05v0_nvt rates vds, vgs, vbs but names no source*}
test kit_with_garbled_source_fails {} -body {
    ratings::of_kit [dict replace $kit ratings [list $nvt {source drain vbs {-5.5 0.3}}]]
} -returnCodes error -match glob -result {*source 'drain' is none of lower, higher*}
test kit_two_terminal_device_with_source_fails {} -body {
    ratings::of_kit [dict replace $kit ratings [list $mim {source lower v {0 5.0}}]]
} -returnCodes error -match glob -result {*cap_mim_m3_1 has a source but rates none of vds, vgs, vbs*}
test source_of_unrated_device_fails {} -body {
    list [catch {ratings::source $table sky130_fd_pr__nfet_01v8} a] $a \
        [catch {ratings::source $table $mim} b] $b
} -result {1 {ratings: no source rule for sky130_fd_pr__nfet_01v8 (the kit rates no such device)} 1 {ratings: no source rule for sky130_fd_pr__cap_mim_m3_1 (it is no FET of the kit)}}
test source_is_no_rating {} -body {
    ratings::range $table $nvt source
} -returnCodes error -result {ratings: no rating of source for sky130_fd_pr__nfet_05v0_nvt (it rates vds, vgs, vbs)}

# ---- bench parameters

test params_lines_as_written {} -body {
    ratings::params_text $table
} -result [join {
    ".param r_mim_v_min=0 r_mim_v_max=5.0"
    ".param r_nvt_vds_min=0 r_nvt_vds_max=5.5 r_nvt_vgs_min=0 r_nvt_vgs_max=5.5 r_nvt_vbs_min=-5.5 r_nvt_vbs_max=0.3"
    ".param r_hvn_vds_min=0 r_hvn_vds_max=11.0 r_hvn_vgs_min=0 r_hvn_vgs_max=5.5 r_hvn_vbs_min=-5.5 r_hvn_vbs_max=0"
    ".param r_hvp_vds_min=-11.0 r_hvp_vds_max=0 r_hvp_vgs_min=-5.5 r_hvp_vgs_max=0 r_hvp_vbs_min=0 r_hvp_vbs_max=5.5"
    ".param r_lvn_vds_min=0 r_lvn_vds_max=1.95 r_lvn_vgs_min=0 r_lvn_vgs_max=1.95 r_lvn_vbs_min=-1.95 r_lvn_vbs_max=0.3"
    ".param r_lvp_vds_min=-1.95 r_lvp_vds_max=0 r_lvp_vgs_min=-1.95 r_lvp_vgs_max=0 r_lvp_vbs_min=-0.1 r_lvp_vbs_max=1.95"
    ".param r_xhp_v_min=0 r_xhp_v_max=5.0"
    ""} \n]
test params_of_a_device_without_short_name_fail {} -body {
    ratings::params_text [list sky130_fd_pr__nfet_01v8 {vgs {0 1.95}}]
} -returnCodes error -match glob -result {*sky130_fd_pr__nfet_01v8 has no short name*}

# Write the file with pumpsize and read every parameter back through ngspice, as a bench would
test params_read_back_by_ngspice {each parameter as a source voltage against the kit} -body {
    set file [file join $work ratings.spice]
    exec [info nameofexecutable] [file join $root tool pumpsize.tcl] ratings \
        --spec [file join $root signoff vpp_pump.toml] --out $file
    set names {}
    set expect [dict create]
    dict for {device ranges} $table {
        dict for {quantity range} [dict remove $ranges source] {
            set stem r_[dict get $ratings::short $device]_$quantity
            dict set expect ${stem}_min [lindex $range 0]
            dict set expect ${stem}_max [lindex $range 1]
        }
    }
    set deck "ratings read-back\n[ngspice::header {name tt_27 process tt temp 27 res nom cap nom}]\n.include $file\n"
    dict for {name v} $expect { append deck "v_$name n_$name 0 {$name}\nr_$name n_$name 0 1k\n" }
    append deck ".control\nop\n"
    dict for {name v} $expect { append deck "let $name = v(n_$name)\n" }
    append deck "print [dict keys $expect]\n.endc\n.end\n"
    set logs [ngspice::run [list [dict create name readback dir [file join $work readback] deck $deck]]]
    set got [ngspice::values [dict get $logs readback] [dict keys $expect]]
    set bad {}
    dict for {name v} $expect {
        if {!(abs([dict get $got $name] - $v) <= 1e-9)} { lappend bad "$name [dict get $got $name] != $v" }
    }
    list [dict size $expect] $bad
} -result {34 {}}

# ---- node levels and stage parts by hand

# Take alpha 0.95 and VDD 1.2 V, so alpha VDD = 1.14 V, with V_d6 = V_last = 0.9 V and no guard.
# Node k is high at 1.2 + 1.14 k and low at 1.14 V less:
#   node 1..5 high 2.34, 3.48, 4.62, 5.76, 6.90 V, low 1.20, 2.34, 3.48, 4.62, 5.76 V
#   node 6 high 1.2 + 6 x 1.14 - 0.9 = 7.14 V, low 6.00 V
#   output 1.2 + 6.84 - 0.9 - 0.9 = 6.24 V
set one {a {vdd 1.2 alpha 0.95 v_d6 0.9 v_last 0.9}}
set parts [dict create capacitor $mim native $nvt isolated $hvn]
test node_levels_by_hand {} -body {
    set levels [ratings::node_levels 5 1.2 0.95 0.9 0.9 0]
    set hand {0 {1.2 1.2} 1 {1.20 2.34} 2 {2.34 3.48} 3 {3.48 4.62} 4 {4.62 5.76} 5 {5.76 6.90}
        6 {6.00 7.14} out {6.24 6.24}}
    set bad {}
    dict for {node pair} $hand {
        foreach h $pair l [dict get $levels $node] {
            if {![near $h $l]} { lappend bad "$node $l != $h" }
        }
    }
    list [dict keys $levels] $bad
} -result {{0 1 2 3 4 5 6 out} {}}

# Node 5's capacitor sees 5.76 V with its clock low and 6.90 - 1.2 = 5.70 V with it high, half of
# each in a series pair.
test cap_stress_by_hand {} -body {
    set levels [ratings::node_levels 5 1.2 0.95 0.9 0.9 0]
    list [lmap v [dict get [ratings::cap_stress $levels 5 1.2 1.0] v] { format %.3f $v }] \
        [lmap v [dict get [ratings::cap_stress $levels 5 1.2 0.5] v] { format %.3f $v }]
} -result {{5.760 5.700} {2.880 2.850}}

# MD of stage 4 runs from node 3 to node 4. With node 3 high (4.62) node 4 is low (4.62), and with
# node 3 low (3.48) node 4 is high (5.76). VDS is 0 and 2.28 V. The source is the lower terminal,
# 4.62 and 3.48 V, so a body at VSS sees -4.62 and -3.48 V, and a p-well at node 4 sees
# 4.62 - 4.62 = 0 and 5.76 - 3.48 = 2.28 V.
test diode_stress_by_hand {} -body {
    set levels [ratings::node_levels 5 1.2 0.95 0.9 0.9 0]
    set sub [ratings::diode_stress $levels 3 4 vss lower]
    set well [ratings::diode_stress $levels 3 4 to lower]
    list [lmap v [dict get $sub vds] { format %.3f $v }] [lmap v [dict get $sub vbs] { format %.3f $v }] \
        [lmap v [dict get $well vbs] { format %.3f $v }]
} -result {{0.000 2.280} {-4.620 -3.480} {0.000 2.280}}

# Read the chosen parts of every stage
proc chosen {at guard} {
    set r [ratings::stage_parts $::table $::parts 5 $at $guard]
    set out {}
    dict for {name e} [dict get $r stages] {
        lappend out [list $name [dict get $e capacitor] [dict get $e md] \
            {*}[expr {[dict exists $e mo] ? [list [dict get $e mo]] : {}}]]
    }
    return $out
}

# With the levels above and no guard:
#   capacitors: lows 1.20 to 4.62 V fit one unit (5.0 V), node 5's 5.76 and node 6's 6.00 V do
#   not, and halves of 2.88 and 3.00 V fit a pair
#   natives: VBS against the lower terminal, which is node k - 1 high against node k low, fits
#   -5.5 V in stages 1 to 4 (-1.20, -2.34, -3.48, -4.62 V) and not in stage 5 (-5.76 V), MD6
#   (node 6 low, -6.00 V) or MO (the output, -6.24 V)
#   deep n-well with its p-well at the node it charges: the p-well is 2.28 V above the lower
#   terminal at node 5 while the diode blocks, 7.14 - 5.76 = 1.38 V at node 6, and MO's
#   6.24 - 6.00 = 0.24 V, all past its VBS maximum of 0 V
test stage_parts_by_hand {} -body {
    chosen $one 0
} -result [list {stage1 single native} {stage2 single native} {stage3 single native} \
    {stage4 single native} {stage5 series_pair none} {output series_pair none none}]
test stage_margins_by_hand {} -body {
    set r [dict get [ratings::stage_parts $table $parts 5 $one 0] stages]
    lmap {name key} {stage3 md stage4 capacitor stage4 md stage5 md stage5 capacitor output md
            output mo} {
        format %.3f [dict get $r $name ${key}_margin]
    }
} -result {2.020 0.380 0.880 -2.280 2.120 -1.380 -0.240}

# Stage 4's native sees node 3 high and node 4 low, both at 4.62 V plus the guard, so it is within
# -5.5 V up to a guard of 0.88 V. Node 4 is low at 4.62 V plus the guard, so one MIM unit holds
# up to a guard of 0.38 V.
test native_switch_point {} -body {
    list [lindex [chosen $one 0.879] 3] [lindex [chosen $one 0.881] 3]
} -result {{stage4 series_pair native} {stage4 series_pair none}}
test capacitor_switch_point {} -body {
    list [lindex [chosen $one 0.379] 3] [lindex [chosen $one 0.381] 3]
} -result {{stage4 single native} {stage4 series_pair native}}

# Node 5 is low at 5.76 V plus the guard, so a pair (half each) holds up to a guard of 4.24 V.
test series_pair_limit {} -body {
    list [lindex [chosen $one 4.239] 4] [lindex [chosen $one 4.241] 4]
} -result {{stage5 series_pair none} {stage5 none none}}

# At VDD 1.32 V, alpha VDD = 1.254 V and node 4 is low at 1.32 + 3 x 1.254 = 5.082 V, past one
# unit, while at 1.2 V it is 4.62 V. The greater VDD is the worst corner in either order, and a
# pair then sees 2.541 V, 2.459 V inside.
test worst_corner_either_order {} -body {
    set lo {vdd 1.2 alpha 0.95 v_d6 0.9 v_last 0.9}
    set hi {vdd 1.32 alpha 0.95 v_d6 0.9 v_last 0.9}
    set out {}
    foreach at [list [list a $lo b $hi] [list b $hi a $lo]] {
        set e [dict get [ratings::stage_parts $table $parts 5 $at 0] stages stage4]
        lappend out [dict get $e capacitor] [dict get $e capacitor_margin] [dict get $e corner]
    }
    set out
} -result {series_pair 2.459 b series_pair 2.459 b}

test stage_line_names_the_voltage_and_rating {} -body {
    set lines [dict get [ratings::stage_parts $table $parts 5 $one 0] lines]
    list [llength $lines] \
        [string match "*stage 4, node 4 4.620 to 5.760 V at a:*VBS -4.620 V within -5.5 to 0.3 V*" \
            [lindex $lines 4]] \
        [string match "*stage 5, node 5 5.760 to 6.900 V at a:*VBS -5.760 V outside -5.5 to 0.3 V*" \
            [lindex $lines 5]]
} -result {8 1 1}
test unrated_part_fails {} -body {
    ratings::stage_parts $table [dict replace $parts capacitor sky130_fd_pr__cap_mim_m4] 5 $one 0
} -returnCodes error -result {ratings: no rating of v for sky130_fd_pr__cap_mim_m4 (the kit rates no such device)}
test corner_without_vdd_fails {} -body {
    ratings::stage_parts $table $parts 5 {a {alpha 0.95 v_d6 0.9 v_last 0.9}} 0
} -returnCodes error -result {ratings: corner a has no vdd}
test negative_guard_fails {} -body {
    ratings::stage_parts $table $parts 5 $one -0.1
} -returnCodes error -match glob -result {*guard must not be negative*}

# ---- the sized design

# Run the sizing on the tables of make tables and read its stage parts
set tables [file join $root build tables]
set spec [spec::load [file join $root signoff vpp_pump.toml] $root]
set design [size::design $root vpp_pump [dict get $spec kit]]
set sized [dict get [size::run $spec $tables $design] steps parts]

# The sizing takes V_d6 and V_last, its drops of MS6 and MO, and a 0.1 V guard, so nodes 1 to 5
# are low at 1.2 + (k - 1) x 1.14 + 0.1 V at every corner (1.30, 2.44, 3.58, 4.72, 5.86 V).
test sized_node_levels {} -body {
    lmap name {stage1 stage2 stage3 stage4 stage5} { dict get $sized stages $name low }
} -result {1.300 2.440 3.580 4.720 5.860}
# Stage 4's native sees node 3 high and node 4 low, both 4.72 V, against its lower terminal, so
# VBS is -4.72 V, 0.78 V in.
test sized_stage4_native {} -body {
    list [dict get $sized stages stage4 md] [dict get $sized stages stage4 md_margin]
} -result {native 0.780}
test sized_lines_are_printed {} -body {
    set r [size::run $spec $tables $design]
    llength [lsearch -all -glob [dict get $r lines] "  stage ?, node ?*"]
} -result 5

# Every stage of the sized design must have parts within their ratings.
test sized_stages_within_ratings {} -body {
    set out {}
    dict for {name e} [dict get $sized stages] { if {![dict get $e within]} { lappend out $name } }
    set out
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
