# Sizing tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach lib {spec corners dickson devices inputs size ratings} { source [file join $root tool lib $lib.tcl] }

set config [file join $root signoff vpp_pump.toml]
set spec [spec::load $config $root]
set design [size::design $root vpp_pump [dict get $spec kit]]
set work [file join $root build test_size]

# Require every corner's tables
# Sizing at fewer corners than the spec names would pass tests that the full run fails, so a
# missing corner stops the file.
set tables [file join $root build tables]
set missing {}
foreach corner [spec::corner_names $spec] {
    set kinds [lmap kind $size::kinds {
        if {[file readable [file join $tables $corner $kind.tsv]]} { continue }
        set kind
    }]
    if {[llength $kinds]} { lappend missing "$corner ([join $kinds {, }])" }
}
if {[llength $missing]} {
    puts stderr "size.test: build/tables has no tables for corner [join $missing {; }]\
        of signoff/vpp_pump.toml; run make tables"
    exit 1
}
puts "size.test: tables $tables, corners [join [spec::corner_names $spec] {, }]"

# Size the design
set result [size::run $spec $tables $design]
set steps [dict get $result steps]
set sizes [dict get $result sizes]
proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

# Read MS's R*W at one corner as the sizing does
proc rw_at {corner} {
    devices::ron [devices::load $::tables $corner switch_ron] sky130_fd_pr__nfet_g5v0d10v5 0.5 0 2.3
}

# Take the greatest value over the corners without corners::worst
proc greatest {script} {
    set best -Inf
    foreach corner [spec::corner_names $::spec] {
        set v [uplevel 1 [list set corner $corner]; uplevel 1 $script]
        if {$v > $best} { set best $v }
    }
    return $best
}

# ---- hand calculations

# R_on <= 0.5 x 189 mV / (2 x 45 uA) = 0.0945 / 90e-6 = 1050 Ohm, from drop_fraction and the
# stage_drop row. W is the worst corner's R*W / 1050 Ohm rounded up to 5 nm, so ss_120's
# 4253.24 Ohm um gives 4253.24 / 1050 = 4.05070 um and then 4.055 um.
test ms_width_by_hand {MS's width from R*W and the drop budget} -body {
    set rw [greatest {rw_at $corner}]
    set hand [format %.3f [expr {ceil($rw / 1050.0 / 0.005 - 1e-6) * 0.005}]]
    list [near [dict get $steps ms r_max] 1050.0] [expr {[dict get $sizes pump_stage ms_w] eq $hand}] \
        [dict get $sizes pump_stage ms_nf]
} -result {1 1 1}

# With the three corners of make tables, ss_120 is the worst and gives 4.055 um.
test ms_width_at_ss_120_is_4p055 {} -body {
    dict get $sizes pump_stage ms_w
} -result 4.055

# MS wider than 10 um is split into fingers of at most 10 um, each on the grid. With drop_fraction
# 0.15, R_on <= 0.15 x 189 mV / 90 uA = 315 Ohm and 4253 / 315 = 13.50 um, which takes 2 fingers.
# The switch step is run alone, so that the check does not hang on the later steps.
test ms_wider_than_a_finger_is_split {} -body {
    set d $design
    dict set d choice drop_fraction 0.15
    set ctx [size::context $spec $tables $d]
    set st [dict get [stages::switches $ctx [stages::choose_switch $ctx]] sizes]
    set w [expr {[greatest {rw_at $corner}] / 315.0}]
    set nf [dict get $st ms_nf]
    set fw [expr {[dict get $st ms_w] / $nf}]
    list [expr {$nf == int(ceil($w / 10.0))}] [expr {$fw <= 10.0}] [size::on_grid $fw 0.005] \
        [expr {[dict get $st ms_w] >= $w}]
} -result {1 1 1 1}

# MN = 2 x 4.055 = 8.110, MP = 2 x 4.055 = 8.110 and MD = 4.055, with L 0.5, 0.5 and 1.0 um.
test auxiliary_devices_by_ratio {MN, MP, MD from MS by the design's ratios, rounded up} -body {
    set ms [dict get $sizes pump_stage ms_w]
    set st [dict get $sizes pump_stage]
    list [expr {[dict get $st mn_w] == [size::grid_up [expr {2.0 * $ms}] 0.005]}] \
        [expr {[dict get $st mp_w] == [size::grid_up [expr {2.0 * $ms}] 0.005]}] \
        [expr {[dict get $st md_w] == $ms}] [dict get $st mn_l] [dict get $st mp_l] [dict get $st md_l]
} -result {1 1 1 0.500 0.500 1.000}
test auxiliary_devices_at_ms_4p055 {} -body {
    lmap key {mn_w mp_w md_w} { dict get $sizes pump_stage $key }
} -result {8.110 8.110 4.055}

# The four well selectors take selector_w_um 1.0 um at the 5 V devices' L of 0.5 um.
test selectors_as_chosen {} -body {
    list [dict get $sizes pump_stage sel_w] [dict get $sizes pump_stage sel_l]
} -result {1.000 0.500}

# ---- the output stage

# Read the pfet's R*W at one corner as the output stage does
proc rw_p_at {corner} {
    devices::ron [devices::load $::tables $corner switch_ron] sky130_fd_pr__pfet_g5v0d10v5 0.5 0 2.3
}

# MS6 takes MS's 4.055/0.5 um. MO is MS6 scaled by the pfet's worst R*W over the nfet's, both at
# ss_120 in build/tables/ss_120/switch_ron.tsv (L 0.5 um, VSB 0, VGS 2.3 V, the table's step
# nearest 2 alpha VDD = 2.28 V): 4.055 x 13331.5 / 4253.24 = 4.055 x 3.134434 = 12.71013 um. That
# is over ms_finger_max_um's 10 um, so MO takes ceil(12.71013 / 10) = 2 fingers of 12.71013 / 2 =
# 6.355065 um, 6.360 um on the grid, and 2 x 6.360 = 12.720 um in all. MN6 and MP6 are twice MS6
# (mn_ratio, mp_ratio), the start-up diodes MD6 and MDO twice MS6 (out_start_ratio), the boost
# pair 2.0 um (boost_pair_w_um) and the selectors 1.0 um (selector_w_um), all at L 0.5 um. The
# pumping capacitor is the stage's.
test output_switches_by_hand {} -body {
    set po [dict get $sizes pump_out]
    list {*}[lmap key {ms_w mo_w mo_nf mn_w mp_w md_w mx_w sel_w} { dict get $po $key }] \
        [lsort -unique [lmap key {ms_l mo_l mn_l mp_l md_l mx_l sel_l} { dict get $po $key }]] \
        [expr {[dict get $po cap_w] eq [dict get $sizes pump_stage cap_w]}] [dict get $po cap_units]
} -result {4.055 12.720 2 8.110 8.110 8.110 2.000 1.000 0.500 1 2}

# MO's worst R_on, 13331.5 / 12.720 = 1048.074 Ohm, is within MS6's 4253.24 / 4.055 = 1048.888
# Ohm, and one grid step less on each finger (2 x 6.355 = 12.710 um, 13331.5 / 12.710 = 1048.899
# Ohm) is not. Each finger is within 10 um, and one finger fewer, at most 10 um in all, would give
# at least 13331.5 / 10 = 1333.150 Ohm.
test mo_width_just_past {} -body {
    set po [dict get $sizes pump_out]
    set nf [dict get $po mo_nf]
    set rn [greatest {rw_at $corner}]
    set rp [greatest {rw_p_at $corner}]
    list [expr {$rp / [dict get $po mo_w] <= $rn / [dict get $po ms_w]}] \
        [expr {$rp / ([dict get $po mo_w] - $nf * 0.005) > $rn / [dict get $po ms_w]}] \
        [expr {[dict get $po mo_w] / $nf <= 10.0}] \
        [expr {$rp / (($nf - 1) * 10.0) > $rn / [dict get $po ms_w]}]
} -result {1 1 1 1}

# Size the output stage with the R*W of one device scaled at the given corners
proc out_with_scaled {corners device k} {
    set ctx [size::context $::spec $::tables $::design]
    foreach corner $corners {
        set table [dict get $ctx at $corner tables switch_ron]
        set index [lsearch -exact [dict get $table device] $device]
        set cells [dict get $table cells]
        dict for {key v} $cells {
            if {[lindex $key 0] == $index} { dict set cells $key [expr {$k * $v}] }
        }
        dict set table cells $cells
        dict set ctx at $corner tables switch_ron $table
    }
    set out [output_stage::switches $ctx]
    return [list [dict get $out sizes ms_w] [dict get $out sizes mo_w] [dict get $out sizes mo_nf]]
}

# MO takes the worst of each device, wherever it is. Doubling ff_m40's pfet makes it the worst
# pfet (2 x 8085.98 = 16171.96 Ohm um) while the worst nfet stays ss_120's: MO = 4.055 x
# 16171.96 / 4253.24 = 15.41820 um, 2 fingers of 7.709099 um, 7.710 um on the grid, so 15.420 um.
# Taking tt_27's nfet 1.5 times makes it the worst nfet (1.5 x 2974.57 = 4461.855 Ohm um), so MS,
# and with it MS6, becomes 4461.855 / 1050 = 4.249386 um, 4.250 um on the grid, while the worst
# pfet stays ss_120's: MO = 4.250 x 13331.5 / 4461.855 = 12.69850 um, 2 fingers of 6.349251 um,
# 6.350 um on the grid, so 12.700 um.
test mo_width_takes_the_worst_pfet_at_ff_m40 {} -body {
    out_with_scaled ff_m40 sky130_fd_pr__pfet_g5v0d10v5 2.0
} -result {4.055 15.420 2}
test mo_width_takes_the_worst_nfet_at_tt_27 {} -body {
    out_with_scaled tt_27 sky130_fd_pr__nfet_g5v0d10v5 1.5
} -result {4.250 12.700 2}

# Scale the pfet at every corner so that MO asks the finger limit times a factor
# MO asks 4.055 x 13331.5 / 4253.24 = 12.71013 um, so k = 10 / 12.71013 = 0.7867740 brings it to
# ms_finger_max_um's 10 um, and ss_120 stays the worst of each device.
proc out_at_finger_limit {factor} {
    set rn [greatest {rw_at $corner}]
    set rp [greatest {rw_p_at $corner}]
    set k [expr {$factor * 10.0 * $rn / (4.055 * $rp)}]
    out_with_scaled [spec::corner_names $::spec] sky130_fd_pr__pfet_g5v0d10v5 $k
}

# 1e-6 under the limit MO asks 9.99999 um, one finger of 10.000 um on the grid. 1e-6 over it asks
# 10.00001 um, which takes 2 fingers of 5.000005 um, 5.005 um on the grid, so 10.010 um.
test mo_just_under_the_finger_limit_takes_one_finger {} -body {
    out_at_finger_limit [expr {1.0 - 1e-6}]
} -result {4.055 10.000 1}
test mo_just_over_the_finger_limit_takes_two_fingers {} -body {
    out_at_finger_limit [expr {1.0 + 1e-6}]
} -result {4.055 10.010 2}

# Each switch drops 2 I R_on at the corner's 10 uA, with R*W at VGS 2.3 V (Ohm um):
#   tt_27:  MS6 2974.57 / 4.055 = 733.5561 Ohm, V_d6 = 20 uA x 733.5561 = 14.67112 mV
#           MO 10391.7 / 12.720 = 816.9575 Ohm, V_last = 16.33915 mV
#   ss_120: MS6 4253.24 / 4.055 = 1048.888 Ohm, V_d6 = 20.97776 mV
#           MO 13331.5 / 12.720 = 1048.074 Ohm, V_last = 20.96148 mV
#   ff_m40: MS6 2209.38 / 4.055 = 544.8533 Ohm, V_d6 = 10.89707 mV
#           MO 8085.98 / 12.720 = 635.6903 Ohm, V_last = 12.71381 mV
# The sum is greatest at ss_120 (41.94 mV).
test output_switch_drops_by_hand {V_d6 and V_last in mV} -body {
    list {*}[lmap corner {tt_27 ss_120 ff_m40} {
        list [format %.5f [expr {1e3 * [dict get $steps out drop $corner]}]] \
            [format %.5f [expr {1e3 * [dict get $steps out v_last $corner]}]]
    }] [lindex [dict get $steps out worst] 0]
} -result {{14.67112 16.33915} {20.97776 20.96148} {10.89707 12.71381} ss_120}

# V_oc = 1.2 + 6 x 0.95 x 1.2 - V_d6 - V_last = 8.04 - V_d6 - V_last at every corner (VDD 1.2 V).
test v_oc_by_hand {six pumping capacitors, both output switches' drops} -body {
    set bad {}
    dict for {corner v} [dict get $steps stage v_oc] {
        set drops [expr {[dict get $steps out drop $corner] + [dict get $steps out v_last $corner]}]
        if {![near $v [expr {1.2 + 6 * 0.95 * 1.2 - $drops}]]} { lappend bad $corner }
    }
    set bad
} -result {}

# From the drops above:
#   tt_27:  V_oc = 8.04 - 0.01467112 - 0.01633915 = 8.04 - 0.03101027 = 8.008990 V
#   ss_120: V_oc = 8.04 - 0.02097776 - 0.02096148 = 8.04 - 0.04193924 = 7.998061 V
#   ff_m40: V_oc = 8.04 - 0.01089707 - 0.01271381 = 8.04 - 0.02361088 = 8.016389 V
test v_oc_at_each_corner_by_hand {} -body {
    lmap corner {tt_27 ss_120 ff_m40} { format %.6f [dict get $steps stage v_oc $corner] }
} -result {8.008990 7.998061 8.016389}

# The gate capacitance on GA is 2.977 fF/um2 x 0.5 um x (4.055 + 12.720) um = 2.977 x 8.3875 =
# 24.96959 fF (MS6 and MO), and boost_cap_ratio 8 asks 199.7567 fF of each boost capacitor. At
# ff_m40's density, the least (ca 1.779993 fF/um2, cp 0.049051 fF/um, fitted as in
# tests/predict.test), a square of side s holds ca s^2 + 4 cp s, so
#   s = (-2 cp + sqrt(4 cp^2 + ca C)) / ca = (-0.098102 + sqrt(0.009624 + 355.5655)) / 1.779993
#     = (18.85670 - 0.098102) / 1.779993 = 10.53858 um
# and 10.540 um on the grid, above boost_cap_min_um's 10.0 um. 10.540 um holds 199.8102 fF and one
# grid step less 199.6217 fF, under the 199.7567 fF asked.
test boost_capacitors_by_hand {} -body {
    set po [dict get $sizes pump_out]
    set least [dict get $steps cap least]
    list [expr {abs([dict get $steps out c_gate] - 24.9695875e-15) <= 1e-21}] \
        [dict get $po boost_w] [dict get $po boost_l] \
        [expr {[capacitors::mim_c $least 10.540 10.540] >= 8 * 24.9695875e-15}] \
        [expr {[capacitors::mim_c $least 10.535 10.535] < 8 * 24.9695875e-15}]
} -result {1 10.540 10.540 1 1}

# Size the output stage with one choice replaced
proc out_with_choice {key value} {
    set d $::design
    dict set d choice $key $value
    return [output_stage::switches [size::context $::spec $::tables $d]]
}

# A floor of 10.545 um, just above the 10.540 um that the ratio asks, sets the side, and one of
# 10.535 um, just below, leaves it.
test boost_floor_just_above_the_ratio_sets_the_side {} -body {
    dict get [out_with_choice boost_cap_min_um 10.545] sizes boost_w
} -result 10.545
test boost_floor_just_below_the_ratio_leaves_it {} -body {
    dict get [out_with_choice boost_cap_min_um 10.535] sizes boost_w
} -result 10.540
test boost_floor_off_the_grid_fails {} -body {
    out_with_choice boost_cap_min_um 10.537
} -returnCodes error -match glob -result {*choice boost_cap_min_um 10.537 um is off the kit's 0.005 um grid*}
test boost_ratio_garbled_fails {} -body {
    out_with_choice boost_cap_ratio eight
} -returnCodes error -match glob -result {*choice boost_cap_ratio is 'eight', not a positive number*}
test boost_ratio_missing_fails {} -body {
    set d $design
    dict unset d choice boost_cap_ratio
    output_stage::switches [size::context $spec $tables $d]
} -returnCodes error -match glob -result {*design/vpp_pump.tcl has no choice boost_cap_ratio*}
test start_diode_ratio_missing_fails {} -body {
    set d $design
    dict unset d choice out_start_ratio
    output_stage::switches [size::context $spec $tables $d]
} -returnCodes error -match glob -result {*design/vpp_pump.tcl has no choice out_start_ratio*}

# ---- the charge each stage returns

# MS 4.055/0.5, MN and MP 8.110/0.5 um. Each corner's build/tables/CORNER/switch_ron.tsv at L
# 0.5 um and VSB 0 gives R*W (Ohm um), and the steepest step of 1/(R*W) sets each threshold as in
# tests/predict.test, which works tt_27 to q_rev = 13.76178 + 112.9622 + 46.28423 = 173.0082 fC.
#   ss_120: nfet VGS 1.0 25253.6, 1.1 17142.2, 1.2 13015.4, 2.2 4470.37, 2.3 4253.24
#           pfet VGS 1.1 62354.6, 1.2 44880
#     nfet, 1.0 to 1.1 V: 3.959831e-5 to 5.833557e-5 S, slope 1.873725e-4 S/V,
#       V_t = 1.0 - 0.211335 = 0.788665 V
#     pfet, 1.1 to 1.2 V: 1.603731e-5 to 2.228164e-5 S, slope 6.244331e-5 S/V,
#       V_t = 1.1 - 0.256830 = 0.843170 V
#     MS at 2.28 V: R*W = 4470.37 - 0.8 x 217.13 = 4296.666, g = 0.9437550 mS, V_ov = 1.491335 V
#     MN at 1.14 V: R*W = 17142.2 - 0.4 x 4126.8 = 15491.48, g = 0.5235136 mS,
#       V_ov = 0.351335 V, I = 91.96424 uA
#     MP at 1.14 V: R*W = 62354.6 - 0.4 x 17474.6 = 55364.76, g = 146.4831 uS,
#       V_ov = 0.296830 V, I = 21.74028 uA
#     q_edge = 0.9437550 mS x 0.2 ns x (0.6498 - 1.14^3 / (6 x 1.491335)) / 1.14
#            = 1.887510e-13 x (0.6498 - 0.165572) / 1.14 = 1.887510e-13 x 0.424761 = 80.17406 fC
#     I_back = 0.9437550 mS x (1.14 - 1.14^2 / (2 x 1.491335)) = 0.9437550 mS x 0.704283
#            = 0.6646705 mA
#     t_off = 6.035867 fF x 1.491335 V / (91.96424 - 21.74028) uA = 9.001498 fC / 70.22396 uA
#           = 128.1827 ps, shorter than the 200 ps gap
#     q_gap = 0.6646705 mA x 128.1827 ps / 2 = 42.59963 fC
#     q_rev = 13.76178 + 80.17406 + 42.59963 = 136.5355 fC
#   ff_m40: nfet VGS 1.0 18744.1, 1.1 10204.9, 1.2 7092.55, 2.2 2308.7, 2.3 2209.38
#           pfet VGS 1.1 106461, 1.2 48795.3, 1.3 30940.1
#     nfet, 1.0 to 1.1 V: 5.335012e-5 to 9.799214e-5 S, slope 4.464202e-4 S/V,
#       V_t = 1.0 - 0.119507 = 0.880493 V
#     pfet, 1.2 to 1.3 V: 2.049378e-5 to 3.232052e-5 S, slope 1.182674e-4 S/V,
#       V_t = 1.2 - 0.173283 = 1.026717 V
#     MS at 2.28 V: R*W = 2308.7 - 0.8 x 99.32 = 2229.244, g = 1.819002 mS, V_ov = 1.399507 V
#     MN at 1.14 V: R*W = 10204.9 - 0.4 x 3112.35 = 8959.96, g = 0.9051380 mS,
#       V_ov = 0.259507 V, I = 117.4446 uA
#     MP at 1.14 V: R*W = 106461 - 0.4 x 57665.7 = 83394.72, g = 97.24836 uS,
#       V_ov = 0.113283 V, I = 5.508313 uA
#     q_edge = 1.819002 mS x 0.2 ns x (0.6498 - 1.14^3 / (6 x 1.399507)) / 1.14
#            = 3.638005e-13 x (0.6498 - 0.176436) / 1.14 = 3.638005e-13 x 0.415231 = 151.0613 fC
#     I_back = 1.819002 mS x (1.14 - 1.14^2 / (2 x 1.399507)) = 1.819002 mS x 0.675693
#            = 1.229088 mA
#     t_off = 6.035867 fF x 1.399507 V / (117.4446 - 5.508313) uA = 8.447235 fC / 111.9363 uA
#           = 75.46468 ps
#     q_gap = 1.229088 mA x 75.46468 ps / 2 = 46.37636 fC
#     q_rev = 13.76178 + 151.0613 + 46.37636 = 211.1994 fC
# The gate charge is 6.035867 fF x 2.28 V = 13.76178 fC at every corner.
test q_rev_at_each_corner_by_hand {} -body {
    set q [dict get $steps stage q_rev]
    list [expr {abs([dict get $q tt_27] - 173.0082e-15) <= 1e-4 * 173.0082e-15}] \
        [expr {abs([dict get $q ss_120] - 136.5355e-15) <= 1e-4 * 136.5355e-15}] \
        [expr {abs([dict get $q ff_m40] - 211.1994e-15) <= 1e-4 * 211.1994e-15}]
} -result {1 1 1}

# ---- worst corner of the stage capacitance, either order

# Size the stage capacitance from given output-stage drops, V_d6 and V_last
proc stage_cap_with_drops {d6 last} {
    set ctx [size::context $::spec $::tables $::design]
    set cap [capacitors::choose $ctx]
    set stage [stages::capacitance $ctx [dict create drop $d6 v_last $last] $cap]
    set out {}
    foreach key {w_reach w_heavy} {
        lassign [dict get $stage $key] corner c
        lappend out $corner [format %.4f [expr {1e12 * $c}]]
    }
    return $out
}

# V_oc = 8.04 - V_d6 - V_last, so drops of 1.90, 1.80 and 1.70 V in all give 6.14, 6.24 and 6.34 V.
# Each sum is split unequally, so that a sizing that took one drop twice would see other needs. The
# five switched stages return 5 f q_rev = 5 x 100 MHz x q_rev, which is 86.5041 uA at tt_27, 68.2678
# uA at ss_120 and 105.5997 uA at ff_m40 (q_rev above). The reach to 5.28 + 0.2 = 5.48 V at 10 uA
# needs (6 x 10 uA + 5 f q_rev) / (f (V_oc - 5.48)), and 45 uA at 5.0 V needs (6 x 45 uA + 5 f
# q_rev) / (f (V_oc - 5.0)), in pF:
#   drops tt_27 1.00 + 0.90, ss_120 0.80 + 0.90, ff_m40 0.95 + 0.85:
#     reach: 146.5041 / 66 = 2.2198, 128.2678 / 86 = 1.4915, 165.5997 / 76 = 2.1789
#     45 uA: 356.5041 / 114 = 3.1272, 338.2678 / 134 = 2.5244, 375.5997 / 124 = 3.0290
#   drops tt_27 0.95 + 0.85, ss_120 0.80 + 0.90, ff_m40 1.00 + 0.90:
#     reach: 146.5041 / 76 = 1.9277, 1.4915, 165.5997 / 66 = 2.5091
#     45 uA: 356.5041 / 124 = 2.8750, 2.5244, 375.5997 / 114 = 3.2947
# The greatest of each is worst, at tt_27 in the first order and at ff_m40 in the second.
test stage_worst_corner_is_the_greatest_need {} -body {
    stage_cap_with_drops {tt_27 1.00 ss_120 0.80 ff_m40 0.95} {tt_27 0.90 ss_120 0.90 ff_m40 0.85}
} -result {tt_27 2.2198 tt_27 3.1272}
test stage_worst_corner_is_the_greatest_need_swapped {} -body {
    stage_cap_with_drops {tt_27 0.95 ss_120 0.80 ff_m40 1.00} {tt_27 0.85 ss_120 0.90 ff_m40 0.90}
} -result {ff_m40 2.5091 ff_m40 3.2947}

# ---- just past each bound

# Compute V_out with the returned charge
proc v_out_at {corner i c} {
    set v_oc [dict get $::steps stage v_oc $corner]
    set q [dict get $::steps stage q_rev $corner]
    expr {[dickson::v_out $v_oc 6 $i 100e6 $c] - [dickson::v_rev 5 $q $c]}
}

# At the worst corner, a little less than the stage capacitance for 45 uA gives V_out, less the
# returned charge's 5 q_rev / C, just under vout_min's 5.0 V, and a little more gives just over.
test heavy_load_bound_just_past {} -body {
    lassign [dict get $steps stage w_heavy] corner c
    list [expr {[v_out_at $corner 45e-6 [expr {$c * (1 - 1e-6)}]] < 5.0}] \
        [expr {[v_out_at $corner 45e-6 [expr {$c * (1 + 1e-6)}]] >= 5.0}]
} -result {1 1}

# The binding reach compares V_out at 10 uA, less 5 q_rev / C, with V_trip + 0.2 V = 0.6 x 8.8 +
# 0.2 = 5.48 V.
test reach_bound_just_past {} -body {
    lassign [dict get $steps stage w_reach] corner c
    list [expr {[v_out_at $corner 10e-6 [expr {$c * (1 - 1e-6)}]] < 5.48}] \
        [expr {[v_out_at $corner 10e-6 [expr {$c * (1 + 1e-6)}]] >= 5.48}]
} -result {1 1}

# A unit just above the 45 uA need meets it with the need itself. A unit just below is taken whole
# and the rows are reported unmet. A reach need just above one unit also takes the whole unit,
# because stages::units then counts the units, and a reach need of exactly one unit fits it.
test unit_just_above_heavy_need_meets_it {} -body {
    stages::pick_capacitance 0.8e-12 2.0e-12 [expr {2.0e-12 * (1 + 1e-9)}]
} -result {2e-12 1}
test unit_just_below_heavy_need_takes_the_unit {} -body {
    stages::pick_capacitance 0.8e-12 2.0e-12 [expr {2.0e-12 * (1 - 1e-9)}]
} -result [list [expr {2.0e-12 * (1 - 1e-9)}] 0]
test reach_need_just_above_one_unit_takes_the_unit {} -body {
    stages::pick_capacitance [expr {1.6e-12 * (1 + 1e-9)}] 0.5e-12 1.6e-12
} -result {1.6e-12 0}
test reach_need_at_one_unit_holds {} -body {
    stages::pick_capacitance 1.6e-12 0.5e-12 1.6e-12
} -result {1.6e-12 1}

# Name each need over one unit, just past the unit
test over_unit_reach_just_above {} -body {
    stages::over_unit [expr {1.6e-12 * (1 + 1e-9)}] 0.5e-12 1.6e-12
} -result reach
test over_unit_heavy_just_above {} -body {
    stages::over_unit 0.5e-12 [expr {1.6e-12 * (1 + 1e-9)}] 1.6e-12
} -result heavy
test over_unit_both_just_above {} -body {
    stages::over_unit [expr {1.6e-12 * (1 + 1e-9)}] [expr {1.6e-12 * (1 + 1e-9)}] 1.6e-12
} -result {reach heavy}
test over_unit_both_at_the_unit {} -body {
    stages::over_unit 1.6e-12 1.6e-12 1.6e-12
} -result {}

# Read the lines after the table for given drops and a given unit capacitance
proc over_unit_message {d6 last c_unit} {
    set ctx [size::context $::spec $::tables $::design]
    set cap [capacitors::choose $ctx]
    dict set cap c_unit $c_unit
    set lines [dict get [stages::capacitance $ctx [dict create drop $d6 v_last $last] $cap] lines]
    return [lrange $lines end-1 end]
}

# The message names what exceeds one unit. With the first drops above (tt_27 1.90, ss_120 1.70,
# ff_m40 1.80 V in all) the reach needs 2.2198 pF and 45 uA 3.1272 pF, both at tt_27. With V_d6 1.30
# V and V_last 1.14 V, V_oc = 8.04 - 2.44 = 5.6 V at every corner, and ff_m40 is worst for both: the
# reach needs 165.5997 / 12 = 13.7998 pF and 45 uA needs 375.5997 / 60 = 6.2600 pF, so the reach is
# the greater. A unit between the needs leaves one of them over it, and one under both leaves both.
test message_names_the_45_uA_rows_alone {} -body {
    over_unit_message {tt_27 1.00 ss_120 0.80 ff_m40 0.95} {tt_27 0.90 ss_120 0.90 ff_m40 0.85} 2.5e-12
} -result [list "  45 uA rows (load45_min, load45_max) cannot be met with one unit a stage: they\
    need 3.127 pF at tt_27, one 30.000 x 30.000 um unit gives 2.500 pF at ff_m40" \
    "  unit 30.000 x 30.000 um (the reach needs 2.220 pF at tt_27)"]
test message_names_the_reach_alone {} -body {
    over_unit_message {tt_27 1.30 ss_120 1.30 ff_m40 1.30} {tt_27 1.14 ss_120 1.14 ff_m40 1.14} 10e-12
} -result [list "  the binding reach cannot be met with one unit a stage: it needs 13.800 pF at\
    ff_m40, one 30.000 x 30.000 um unit gives 10.000 pF at ff_m40" \
    "  unit 30.000 x 30.000 um (the 45 uA rows need 6.260 pF at ff_m40)"]
test message_names_both_with_the_45_uA_need_greater {} -body {
    over_unit_message {tt_27 1.00 ss_120 0.80 ff_m40 0.95} {tt_27 0.90 ss_120 0.90 ff_m40 0.85} 2.0e-12
} -result [list "  the binding reach and the 45 uA rows (load45_min, load45_max) cannot be met with\
    one unit a stage: they need 2.220 pF at tt_27 and 3.127 pF at tt_27, one 30.000 x 30.000 um\
    unit gives 2.000 pF at ff_m40" "  unit 30.000 x 30.000 um"]
test message_names_both_with_the_reach_need_greater {} -body {
    over_unit_message {tt_27 1.30 ss_120 1.30 ff_m40 1.30} {tt_27 1.14 ss_120 1.14 ff_m40 1.14} 5e-12
} -result [list "  the binding reach and the 45 uA rows (load45_min, load45_max) cannot be met with\
    one unit a stage: they need 13.800 pF at ff_m40 and 6.260 pF at ff_m40, one 30.000 x 30.000 um\
    unit gives 5.000 pF at ff_m40" "  unit 30.000 x 30.000 um"]

# Check the stage capacitor's unit against the kit's 30 x 30 um and its count against the layout's two
test stage_capacitor_units_within_the_layout {} -body {
    set st [dict get $sizes pump_stage]
    list [expr {[dict get $st cap_w] <= 30.0 && [dict get $st cap_l] <= 30.0}] [dict get $st cap_units]
} -result {1 2}

# ---- the stage's capacitor units

# ca and cp are fitted to each corner's mim.tsv as in tests/predict.test (sum A^2 1070000, sum A P
# 168000, sum P^2 28800, det 2.592e9):
#   tt_27: ca = 1.999928 fF/um2, cp = 0.150942 fF/um
#   ss_120: sum A C 2432.2167, sum P C 382.54972, ca = 5779488 / 2.592e9 = 2.229741 fF/um2,
#     cp = 715794.8 / 2.592e9 = 0.276155 fF/um
#   ff_m40: sum A C 1912.833, sum P C 300.45148, ca = 4613741.8 / 2.592e9 = 1.779993 fF/um2,
#     cp = 127139.6 / 2.592e9 = 0.049051 fF/um
# The five switched stages return 5 f q_rev, 86.5041 uA at tt_27, 68.2678 uA at ss_120 and
# 105.5997 uA at ff_m40 (q_rev above). The 45 uA rows need (6 x 45 uA + 5 f q_rev) / (f (V_oc -
# 5.0)), the greatest at ff_m40: 375.5997 uA / (100 MHz x 3.016389 V) = 1.245196 pF (tt_27
# 356.5041 / 300.8990 = 1.184797, ss_120 338.2678 / 299.8061 = 1.128289 pF). The reach to 5.48 V
# needs at most 165.5997 / 253.6389 = 0.652895 pF (ff_m40), so 45 uA sets C, which one unit holds.
# At ff_m40's density, the least, the side is
#   s = (-2 cp + sqrt(4 cp^2 + ca C)) / ca = (-0.098102 + sqrt(0.009624 + 2216.4410)) / 1.779993
#     = (47.07919 - 0.098102) / 1.779993 = 26.39398 um, and 26.395 um on the grid.
# A 26.395 um unit has A = 696.696025 um2 and P = 105.58 um:
#   tt_27:  696.696025 x 1.999928 + 105.58 x 0.150942 = 1393.342 + 15.936 = 1409.278 fF
#   ss_120: 696.696025 x 2.229741 + 105.58 x 0.276155 = 1553.452 + 29.156 = 1582.608 fF
#   ff_m40: 696.696025 x 1.779993 + 105.58 x 0.049051 = 1240.114 + 5.179 = 1245.293 fF
# At 10 uA and 100 MHz the six capacitors droop by 6 x 10e-6 / (100e6 x C), and the five switched
# stages return 5 q_rev / C. With one unit and with two (V):
#   tt_27: droop 0.425750, 0.212875; returned 865.041 / 1409.278 = 0.613818, 0.306909
#     V_out = 8.008990 - 1.039568 = 6.969422, 8.008990 - 0.519784 = 7.489206
#   ss_120: droop 0.379121, 0.189561; returned 682.6775 / 1582.608 = 0.431362, 0.215681
#     V_out = 7.998061 - 0.810483 = 7.187578, 7.998061 - 0.405242 = 7.592819
#   ff_m40: droop 0.481814, 0.240907; returned 1055.997 / 1245.293 = 0.847991, 0.423995
#     V_out = 8.016389 - 1.329805 = 6.686584, 8.016389 - 0.664903 = 7.351486
# The target is 0.6 x 8.8 + 0.25 = 5.53 V. ff_m40 is the least for one unit and for two, with
# slacks of 1.156584 and 1.821486 V, so the reach alone takes one unit and cap_units_min takes two.
test stage_side_by_hand {} -body {
    list [format %.6f [expr {1e12 * [lindex [dict get $steps stage w_heavy] 1]}]] \
        [lindex [dict get $steps stage w_heavy] 0] [dict get $steps stage fits] \
        [dict get $sizes pump_stage cap_w] [dict get $sizes pump_stage cap_l]
} -result {1.245196 ff_m40 1 26.395 26.395}
test stage_units_by_hand {ff_m40, the worst corner for one and for two units} -body {
    set u [dict get $steps units]
    list [expr {abs([dict get $u c_at ff_m40] - 2 * 1.245293e-12) <= 2e-18}] \
        [format %.6f [dict get $u outputs 1 ff_m40]] [format %.6f [dict get $u outputs 2 ff_m40]] \
        [lmap slack [dict get $u slacks] { format %.6f $slack }] [dict get $u fewest] \
        [dict get $u units] [dict get $u rule]
} -result {1 6.686584 7.351486 {1.156584 1.821486} 1 2 cap_units_min}
test stage_units_rule_is_printed {} -body {
    llength [lsearch -all -glob [dict get $result lines] \
        "*cap_units 2, decided by cap_units_min 2 (design/vpp_pump.tcl; the reach target alone takes 1)"]
} -result 1

# The line step and C_out take the chosen two units. At ff_m40 the line's V_oc is 8.016389 - 1.34 =
# 6.676389 V (VDD 200 mV lower, 1 + 6 x 0.95 = 6.7 times 0.2 V) and the output at 10 uA
# 6.676389 - 0.664903 = 6.011486 V; with one unit it would be 6.676389 - 1.329805 = 5.346584 V.
test line_step_takes_the_chosen_units {} -body {
    list [format %.6f [dict get $steps line v_oc ff_m40]] [format %.6f [dict get $steps line v_out ff_m40]]
} -result {6.676389 6.011486}

# Size with another reach margin and cap_units_min 1
proc units_with_margin {margin} {
    set d $::design
    dict set d choice cap_units_min 1
    dict set d choice unit_reach_margin_v $margin
    return [dict get [size::run $::spec $::tables $d] steps units]
}

# Choose the units for given open-circuit outputs
# The stage takes 30 x 30 um units and the design's returned charge at each corner, and the target
# stays 5.53 V. A 30 x 30 um unit is 900 ca + 120 cp with ca and cp above:
#   tt_27: 1799.935 + 18.113 = 1818.048 fF, ss_120: 2006.767 + 33.139 = 2039.905 fF,
#   ff_m40: 1601.994 + 5.886 = 1607.880 fF
# With one unit and with two the droop and the returned charge take (V):
#   tt_27: droop 0.330024, 0.165012; returned 865.041 / 1818.048 = 0.475808, 0.237904;
#     in all 0.805832, 0.402916
#   ss_120: droop 0.294131, 0.147066; returned 682.6775 / 2039.905 = 0.334661, 0.167331;
#     in all 0.628792, 0.314397
#   ff_m40: droop 0.373162, 0.186581; returned 1055.997 / 1607.880 = 0.656764, 0.328382;
#     in all 1.029926, 0.514963
proc units_for {v_oc min} {
    set d $::design
    dict set d choice cap_units_min $min
    set ctx [size::context $::spec $::tables $d]
    set stage [dict create side 30.000 v_oc $v_oc q_rev [dict get $::steps stage q_rev]]
    return [stages::units $ctx $stage [capacitors::choose $ctx]]
}

# One unit gives exactly 5.53 V at ff_m40 from V_oc = 5.53 + 0.373162 + 0.656764 = 6.559926 V. With
# V_oc 6.6 V at tt_27 and ss_120 (one unit gives 6.6 - 0.805832 = 5.794168 and 6.6 - 0.628792 =
# 5.971208 V there), 1 uV more at ff_m40 takes one unit and 1 uV less takes two.
proc ff_m40_one_unit_v_oc {} {
    set c [capacitors::mim_c [devices::mim [devices::load $::tables ff_m40 mim]] 30.0 30.0]
    set q [dict get $::steps stage q_rev ff_m40]
    expr {5.53 + (6 * 10e-6 / 100e6 + 5 * $q) / $c}
}
test reach_boundary_v_oc_by_hand {} -body {
    expr {abs([ff_m40_one_unit_v_oc] - 6.559926) <= 1e-6}
} -result 1
test reach_target_just_met_by_one_unit {} -body {
    set u [units_for [list tt_27 6.6 ss_120 6.6 ff_m40 [expr {[ff_m40_one_unit_v_oc] + 1e-6}]] 1]
    list [dict get $u units] [dict get $u rule]
} -result {1 reach}
test reach_target_just_missed_by_one_unit {} -body {
    set u [units_for [list tt_27 6.6 ss_120 6.6 ff_m40 [expr {[ff_m40_one_unit_v_oc] - 1e-6}]] 1]
    list [dict get $u units] [dict get $u rule]
} -result {2 reach}
# With the design's own V_oc two units give 7.351486 V at ff_m40, the least (stage_units_by_hand).
# A margin of 2.071 V asks 5.28 + 2.071 = 7.351 V, which two units meet, and one of 2.072 V asks
# 7.352 V, which they miss by 0.000514 V.
test reach_target_just_met_by_two_units {} -body {
    set u [units_with_margin 2.071]
    list [dict get $u units] [dict get $u rule] [dict get $u fewest]
} -result {2 reach 2}
test reach_target_missed_by_two_units_fails {} -body {
    units_with_margin 2.072
} -returnCodes error -match glob -result {*even 2 capacitor units a stage miss the reach target (worst slack -0.001 V)}

# V_oc 6.0 V at ff_m40 gives 6.0 - 0.514963 = 5.485037 V with two units, 0.044963 V under the
# target.
test two_units_short_of_the_target_fail {} -body {
    units_for {tt_27 6.6 ss_120 6.6 ff_m40 6.0} 1
} -returnCodes error -match glob -result {*even 2 capacitor units a stage miss the reach target (worst slack -0.045 V)}

# cap_units_min above the reach's count decides, and at or below it the reach does. With V_oc 6.6
# V everywhere one unit reaches (5.570074 V at ff_m40, 6.6 - 1.029926). With 6.3 V at ff_m40 one
# unit gives 6.3 - 1.029926 = 5.270074 V there and two 6.3 - 0.514963 = 5.785037 V, so the reach
# takes two.
test cap_units_min_above_the_reach_takes_it {} -body {
    set u [units_for {tt_27 6.6 ss_120 6.6 ff_m40 6.6} 2]
    list [dict get $u units] [dict get $u rule] [dict get $u fewest] \
        [llength [lsearch -all -glob [dict get $u lines] \
            "*cap_units 2, decided by cap_units_min 2 (design/vpp_pump.tcl; the reach target alone takes 1)"]]
} -result {2 cap_units_min 1 1}
test cap_units_min_at_the_reach_count {} -body {
    set u [units_for {tt_27 6.6 ss_120 6.6 ff_m40 6.6} 1]
    list [dict get $u units] [dict get $u rule] [dict get $u fewest]
} -result {1 reach 1}
test cap_units_min_below_the_reach_count {} -body {
    set u [units_for {tt_27 6.6 ss_120 6.6 ff_m40 6.3} 1]
    list [dict get $u units] [dict get $u rule] [dict get $u fewest]
} -result {2 reach 2}

# The slack is taken where it is least, in either order. One 30 x 30 um unit loses 0.805832 V at
# tt_27, 0.628792 V at ss_120 and 1.029926 V at ff_m40 (droop and returned charge above). V_oc of
# 6.1 V at ff_m40 and 6.4 V elsewhere gives 5.070074 V there, under tt_27's 5.594168 V. V_oc of 6.1
# V at tt_27 gives 5.294168 V there, under ff_m40's 5.370074 V. ss_120 at 6.4 V gives 5.771208 V,
# higher than either. Two units reach 5.53 V in both (6.1 - 0.514963 = 5.585037 V at ff_m40).
proc units_with_v_oc {v_oc} {
    set u [units_for $v_oc 2]
    return [list [lindex [corners::worst min [dict get $u outputs 1]] 0] \
        [format %.6f [expr {[lindex [dict get $u slacks] 0] + 5.53}]]]
}
test unit_slack_worst_at_low_ff_m40 {} -body {
    units_with_v_oc {tt_27 6.4 ss_120 6.4 ff_m40 6.1}
} -result {ff_m40 5.070074}
test unit_slack_worst_at_low_tt_27 {} -body {
    units_with_v_oc {tt_27 6.1 ss_120 6.4 ff_m40 6.4}
} -result {tt_27 5.294168}

# Pick from given worst slacks, one and two units
test pick_one_unit_just_past_the_target {} -body {
    list [stages::pick_units {1e-9 0.2} 1] [stages::pick_units {-1e-9 0.2} 1]
} -result {{1 reach 1} {2 reach 2}}
test pick_takes_cap_units_min_over_the_reach {} -body {
    list [stages::pick_units {0.3 0.5} 2] [stages::pick_units {-0.1 0.5} 2]
} -result {{2 cap_units_min 1} {2 reach 2}}
test pick_with_no_count_reaching_fails {} -body {
    stages::pick_units {-0.3 -1e-9} 1
} -returnCodes error -match glob -result {*even 2 capacitor units*worst slack -0.000 V*}

# Refuse a unit count that the layout cannot draw
proc run_with_units_min {value} {
    set d $::design
    dict set d choice cap_units_min $value
    size::run $::spec $::tables $d
}
test cap_units_min_of_three_fails {} -body {
    run_with_units_min 3
} -returnCodes error -match glob -result {*cap_units_min '3' is no unit count from 1 to 2*}
test cap_units_min_of_zero_fails {} -body {
    run_with_units_min 0
} -returnCodes error -match glob -result {*cap_units_min '0' is no unit count*}
test cap_units_min_garbled_fails {} -body {
    run_with_units_min two
} -returnCodes error -match glob -result {*cap_units_min 'two' is no unit count*}
test cap_units_min_missing_fails {} -body {
    set d $design
    dict unset d choice cap_units_min
    size::run $spec $tables $d
} -returnCodes error -match glob -result {*design/vpp_pump.tcl has no choice cap_units_min*}
test unit_reach_margin_missing_fails {} -body {
    set d $design
    dict unset d choice unit_reach_margin_v
    size::run $spec $tables $d
} -returnCodes error -match glob -result {*has no choice unit_reach_margin_v*}
test override_of_three_units_fails {} -body {
    size::apply_overrides $sizes {pump_stage.cap_units {3 "why"}} 0.005
} -returnCodes error -match glob -result {*cap_units 3: the layout draws at most 2 units a stage*}
test override_of_one_unit_holds {} -body {
    lassign [size::apply_overrides $sizes {pump_stage.cap_units {1 "why"}} 0.005] s
    dict get $s pump_stage cap_units
} -result 1

# The written MS width meets 0.5 x 189 mV at 45 uA at every corner, and one grid step less does not.
test ms_drop_bound_just_past {} -body {
    set ms [dict get $sizes pump_stage ms_w]
    set rw [greatest {dict get $::steps ms rw $corner}]
    list [expr {2 * 45e-6 * $rw / $ms <= 0.0945}] [expr {2 * 45e-6 * $rw / ($ms - 0.005) > 0.0945}]
} -result {1 1}

# The written C_out units hold the worst corner's C_out, and one unit less does not.
test output_capacitor_units_just_past {} -body {
    set units [dict get $sizes pump_core cout_units]
    set need [lindex [dict get $steps cout worst] 1]
    set unit [dict get $steps cap c_unit]
    list [expr {$units * $unit >= $need}] [expr {$units == 0 || ($units - 1) * $unit < $need}]
} -result {1 1}

# Check the ripple against 0.7 x 50 mV
test ripple_within_its_share {} -body {
    expr {[greatest {dict get $::steps cout ripple $corner}] <= 0.7 * 50e-3}
} -result 1

# ---- worst corner, either order

test corners_in_the_other_order_give_the_same_sizes {} -body {
    set reversed $spec
    set cs [dict get $spec corners]
    set rev [dict create]
    foreach name [lreverse [dict keys $cs]] { dict set rev $name [dict get $cs $name] }
    dict set reversed corners $rev
    set other [size::run $reversed $tables $design]
    set o [dict get $other steps]
    list [expr {[dict get $other sizes] eq $sizes}] \
        [expr {[lindex [dict get $o stage w_heavy] 0] eq [lindex [dict get $steps stage w_heavy] 0]}] \
        [expr {[lindex [dict get $o ms worst] 0] eq [lindex [dict get $steps ms worst] 0]}] \
        [expr {[lindex [dict get $o cout worst] 0] eq [lindex [dict get $steps cout worst] 0]}] \
        [expr {[lindex [dict get $o out worst] 0] eq [lindex [dict get $steps out worst] 0]}]
} -result {1 1 1 1 1}
test worst_switch_corner_is_the_greatest_rw {ss_120: the slow, hot corner} -body {
    lindex [dict get $steps ms worst] 0
} -result ss_120
test worst_capacitor_corner_is_the_least_density {ff_m40: cap low} -body {
    dict get $steps cap least_corner
} -result ff_m40

# ---- the grid

test grid_rounds_up {} -body {
    list [size::grid_up 4.0001 0.005] [size::grid_up 4.005 0.005] [size::grid_up 4.0 0.005] \
        [size::grid_up [expr {90e-6 / 5e-6}] 0.005] [size::grid_up 2.0275 0.005]
} -result {4.005 4.005 4.000 18.000 2.030}
test every_length_on_the_grid {} -body {
    set bad {}
    dict for {cell kv} $sizes {
        dict for {key v} $kv {
            if {$key in {ms_nf mo_nf cap_units cout_units cout_plate}} { continue }
            if {!([size::on_grid $v 0.005] && [regexp {^\d+\.\d{3}$} $v])} { lappend bad $cell.$key=$v }
        }
    }
    set bad
} -result {}

# Check each count for a whole number at or above its least
test every_count_a_whole_number {} -body {
    set bad {}
    foreach {cell key least} {
        pump_stage ms_nf 1 pump_stage cap_units 1 pump_out mo_nf 1 pump_out cap_units 1 pump_core cout_units 0
    } {
        set v [dict get $sizes $cell $key]
        if {!([string is integer -strict $v] && $v >= $least)} { lappend bad $cell.$key=$v }
    }
    set bad
} -result {}

# ---- overrides

test override_is_applied_with_its_reason {} -body {
    set o {pump_stage.ms_w {4.0 "the stage bench's q_rev_fc at 4 um"}}
    lassign [size::apply_overrides $sizes $o 0.005] s applied
    list [dict get $s pump_stage ms_w] [lrange [lindex $applied 0] 2 3]
} -result {4.000 {4.000 {the stage bench's q_rev_fc at 4 um}}}
test override_is_printed {} -body {
    set d $design
    dict set d override {pump_core.cout_units {12 "room for the ripple at fifteen corners"}}
    set r [size::run $spec $tables $d]
    list [dict get $r sizes pump_core cout_units] \
        [llength [lsearch -all -glob [dict get $r lines] "*pump_core.cout_units * -> 12: room for the ripple*"]]
} -result {12 1}
test override_without_reason_fails {} -body {
    size::apply_overrides $sizes {pump_stage.ms_w 4.0} 0.005
} -returnCodes error -match glob -result {*pump_stage.ms_w*reason*}
test override_with_empty_reason_fails {} -body {
    size::apply_overrides $sizes {pump_stage.ms_w {4.0 " "}} 0.005
} -returnCodes error -match glob -result {*pump_stage.ms_w*reason*}
test override_of_unknown_key_fails {} -body {
    size::apply_overrides $sizes {pump_stage.ms_width {4.0 "why"}} 0.005
} -returnCodes error -match glob -result {*pump_stage.ms_width*no such size*}
test override_of_unknown_cell_fails {} -body {
    size::apply_overrides $sizes {pump_stages.ms_w {4.0 "why"}} 0.005
} -returnCodes error -match glob -result {*pump_stages.ms_w*no such size*}
test override_off_the_grid_fails {} -body {
    size::apply_overrides $sizes {pump_stage.ms_w {4.0001 "why"}} 0.005
} -returnCodes error -match glob -result {*4.0001*grid*}
test override_of_a_count_that_is_no_whole_number_fails {} -body {
    size::apply_overrides $sizes {pump_stage.ms_nf {1.5 "why"}} 0.005
} -returnCodes error -match glob -result {*ms_nf*whole number*}
test override_of_no_output_finger_fails {} -body {
    size::apply_overrides $sizes {pump_out.mo_nf {0 "why"}} 0.005
} -returnCodes error -match glob -result {*pump_out.mo_nf: '0' is no whole number from 1*}
test override_of_one_output_finger_holds {} -body {
    lassign [size::apply_overrides $sizes {pump_out.mo_nf {1 "why"}} 0.005] s
    dict get $s pump_out mo_nf
} -result 1

# ---- missing inputs fail

test missing_table_folder_fails {} -body {
    size::run $spec [file join $work no_such_tables] $design
} -returnCodes error -match glob -result {*no table folder*no_such_tables*}
test table_folder_without_a_corner_fails {} -body {
    set partial [file join $work partial]
    file delete -force $partial
    file mkdir $partial
    file copy [file join $tables tt_27] [file join $partial tt_27]
    size::run $spec $partial $design
} -returnCodes error -match glob -result {*no tables for corner "ss_120"*}
test missing_design_fails {} -body {
    size::design $root no_such_design sky130
} -returnCodes error -match glob -result {*no_such_design.tcl*}

# Run pumpsize size
proc pumpsize {args} {
    return [exec [info nameofexecutable] [file join $::root tool pumpsize.tcl] size {*}$args]
}
test command_with_missing_table_folder_fails {} -body {
    pumpsize --spec $config --tables [file join $work no_such_tables] --out [file join $work never.params]
} -returnCodes error -match glob -result {pumpsize: size: no table folder*no_such_tables*}
test command_with_missing_spec_fails {} -body {
    pumpsize --spec [file join $work no_such.toml] --tables $tables --out [file join $work never.params]
} -returnCodes error -match glob -result {pumpsize: spec:*no_such.toml*}
test command_without_out_fails {} -body {
    pumpsize --spec $config --tables $tables
} -returnCodes error -match glob -result {*--out is missing*}
test failed_command_writes_nothing {} -body {
    file exists [file join $work never.params]
} -result 0

# ---- the parameter file

set header {"generated by a test" "command: none"}
test params_text_twice_is_byte_identical {} -body {
    set again [size::run $spec $tables $design]
    file mkdir $work
    size::write [file join $work a.params] [size::params_text $sizes $header]
    size::write [file join $work b.params] [size::params_text [dict get $again sizes] $header]
    set f [open [file join $work a.params] rb]; set a [read $f]; close $f
    set f [open [file join $work b.params] rb]; set b [read $f]; close $f
    expr {$a eq $b && [string length $a] > 0}
} -result 1
test command_twice_is_byte_identical {} -body {
    pumpsize --spec $config --tables $tables --out [file join $work one.params]
    pumpsize --spec $config --tables $tables --out [file join $work two.params]
    set f [open [file join $work one.params] rb]; set a [read $f]; close $f
    set f [open [file join $work two.params] rb]; set b [read $f]; close $f
    list [expr {$a eq $b}] [lindex [split $a \n] 0]
} -result {1 {# generated by tool/pumpsize.tcl size from signoff/vpp_pump.toml, design/vpp_pump.tcl and the tables of build/tables; do not edit}}

# Read the parameter file as the layout generator does
test params_file_reads_as_the_layout_reads_it {} -body {
    set text [size::params_text $sizes $header]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    set out {}
    foreach key {cap_w cap_l cap_units ms_w ms_l ms_nf mn_w mn_l mp_w mp_l md_w md_l sel_w sel_l} {
        lappend out [string is double -strict [dict get $body pump_stage $key]]
    }
    list [dict keys $body] [lsort -unique $out] [dict keys [dict get $body pump_core]]
} -result {{pump_stage pump_out pump_core} 1 {cout_units cout_w cout_l cout_plate}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
