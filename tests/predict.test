# Prediction tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach lib {spec dickson ngspice devices inputs predict} { source [file join $root tool lib $lib.tcl] }

# Predict tt_27 from the tables that make tables builds
set tables [file join $root build tables]
set spec [spec::load [file join $root signoff vpp_pump_pvt.limits.toml] $root]
set inputs [inputs::load $root vpp_pump sky130]
puts "predicting tt_27 from $tables"
set tt [predict::figures $spec tt_27 $inputs $tables]
proc value {figs name} { lindex [dict get $figs $name] 0 }
proc near {a b {rel 1e-6}} { expr {abs($a - $b) <= $rel * abs($b)} }

# Match a hand value within 1e-4 relative
# The smallest term of any figure below is V_window's 6.386 mV of the 7.482 V of V_out (8.5e-4 of
# it), so a dropped term or a factor of 2 in any one term fails. The hand values carry six
# or seven digits, as the table rows do.
proc hand_value {expected actual} {
    if {![string is double -strict $actual]} { return 0 }
    expr {abs($actual - $expected) <= 1e-4 * abs($expected)}
}
customMatch hand hand_value

# List the printed figures
test figures_at_tt_27 {each has a hand value below} -body {
    dict keys $tt
} -result [join {
    c_stage c_out q_gate q_edge q_gap q_rev v_rev v_d6 v_last v_oc v_window v_out_load v_out_heavy
    i_at_vout_min c_for_heavy stage_drop
    v_trip n_burst ripple_open ripple_reg trip_sigma trip_budget trip_room
    duty eff_ceiling p_divider p_comparator p_clock p_bottom_plate efficiency
    t_settle i_surge_step1 i_surge_step2 i_surge_step3
}]
test every_figure_is_a_number {} -body {
    set bad {}
    dict for {name f} $tt { if {![string is double -strict [lindex $f 0]]} { lappend bad $name } }
    set bad
} -result {}

# Compute the capacitors by hand
# The hand values below take these inputs. The tt_27 corner gives VDD 1.2 V, iload 10 uA, cload
# 10 pF, fclk 100 MHz and vref 0.6 V. The spec rows give vout_min 5.0 V, vout_max 5.6 V and 45 uA
# for load45_min. design/vpp_pump.tcl gives 5 stages, so 6 pumping capacitors with the output
# stage's own, and alpha 0.95. design/vpp_pump.params gives the stage 2 units (cap_units) of
# 26.395 x 26.395 um and pump_core 23 (cout_units) of 30 x 30 um.
#
# Rows of build/tables/tt_27/mim.tsv (W x L in um, C in pF), with area A and perimeter P:
#   10 x 10  0.206045  A 100  P 40
#   20 x 20  0.812045  A 400  P 80
#   30 x 30  1.81805   A 900  P 120
#   30 x 10  0.612045  A 300  P 80
# The least-squares fit C = ca A + cp P takes these sums:
#   sum A^2 = 1070000, sum A P = 168000, sum P^2 = 28800
#   sum A C = 20.6045 + 324.818 + 1636.245 + 183.6135 = 2165.281
#   sum P C = 8.2418 + 64.9636 + 218.166 + 48.9636 = 340.335
#   det = 1070000 x 28800 - 168000^2 = 2.592e9
#   ca = (2165.281 x 28800 - 340.335 x 168000) / det = 5183812.8 / 2.592e9 = 1.999928e-3 pF/um2
#   cp = (340.335 x 1070000 - 2165.281 x 168000) / det = 391242 / 2.592e9 = 1.509421e-4 pF/um
# A 26.395 x 26.395 um unit has A = 696.696025 um2 and P = 105.58 um, so it is 696.696025 ca +
# 105.58 cp = 1.393342 + 0.015936 = 1.409278 pF, and its perimeter is 1.1 % of it. The stage has
# 2 units, so C = 2 x 1.409278 = 2.818556 pF.
test stage_capacitance_by_hand {} -body {
    value $tt c_stage
} -match hand -result 2.818556
test stage_capacitance_near_the_kit_formula {2 x 2.00 fF/um2 x 26.545^2 = 2.818548 pF within 0.1 %} -body {
    near [value $tt c_stage] 2.818548 1e-3
} -result 1
test stage_capacitance_follows_cap_corner {ss_120 has cap high: 2 x 2.23 x 26.64^2 = 3.165216 pF} -body {
    near [value [predict::figures $spec ss_120 $inputs $tables] c_stage] 3.165216 1e-3
} -result 1

# A 30 x 30 um unit is 900 ca + 120 cp = 1.799935 + 0.018113 = 1.818048 pF, and pump_core has 23
# units, so C_out = 23 x 1.818048 = 41.81510 pF.
test output_capacitance_by_hand {} -body {
    value $tt c_out
} -match hand -result 41.81510

# Compute the returned charge by hand
# The switch table build/tables/tt_27/switch_ron.tsv at L 0.5 um and VSB 0 gives R*W (Ohm um):
#   VGS        1.0      1.1      1.2      2.2      2.3
#   nfet   22647.8  13545.9  9707.87  3121.26  2974.57
#   pfet  190922    79610.7  47303.1
# The steepest step of 1/(R*W) sets each threshold:
#   nfet, 1.0 to 1.1 V: 4.415438e-5 to 7.382310e-5 S, slope 2.966872e-4 S/V,
#     V_t = 1.0 - 4.415438e-5 / 2.966872e-4 = 1.0 - 0.148825 = 0.851175 V
#   pfet, 1.1 to 1.2 V: 1.256113e-5 to 2.114027e-5 S, slope 8.579140e-5 S/V,
#     V_t = 1.1 - 1.256113e-5 / 8.579140e-5 = 1.1 - 0.146415 = 0.953585 V
# alpha VDD = 0.95 x 1.2 = 1.14 V.
#   MS at 2.28 V: R*W = 3121.26 - 0.8 x 146.69 = 3003.908, g = 4.055 / 3003.908 = 1.349908 mS,
#     V_ov = 2.28 - 0.851175 = 1.428825 V
#   MN at 1.14 V: R*W = 13545.9 - 0.4 x 3838.03 = 12010.688, g = 8.11 / 12010.688 = 0.6752319 mS,
#     V_ov = 0.288825 V, I = 0.6752319 mS x 0.288825 / 2 = 97.51192 uA
#   MP at 1.14 V: R*W = 79610.7 - 0.4 x 32307.6 = 66687.66, g = 8.11 / 66687.66 = 121.6117 uS,
#     V_ov = 0.186415 V, I = 121.6117 uS x 0.186415 / 2 = 11.33511 uA
# The gate of MS is 2.977 fF/um2 x 4.055 x 0.5 um = 6.035867 fF, and the edge and gap are 0.2 ns.
#   q_gate = 6.035867 fF x 2.28 V = 13.76178 fC
#   q_edge = 1.349908 mS x 0.2 ns x (1.14^2 / 2 - 1.14^3 / (6 x 1.428825)) / 1.14
#          = 2.699816e-13 x (0.6498 - 0.1728164) / 1.14 = 2.699816e-13 x 0.4184066 = 112.9622 fC
#   I_back = 1.349908 mS x (1.14 - 1.14^2 / (2 x 1.428825)) = 1.349908 mS x 0.6852207 = 0.9249850 mA
#   t_off = 6.035867 fF x 1.428825 V / (97.51192 - 11.33511) uA = 8.624198 fC / 86.17681 uA
#         = 100.0756 ps, shorter than the gap
#   q_gap = 0.9249850 mA x 100.0756 ps / 2 = 46.28423 fC
#   q_rev = 13.76178 + 112.9622 + 46.28423 = 173.0082 fC
# The edge is 65 % of q_rev and the gate charge 8 %.
test q_gate_by_hand {} -body {
    value $tt q_gate
} -match hand -result 13.76178
test q_edge_by_hand {} -body {
    value $tt q_edge
} -match hand -result 112.9622
test q_gap_by_hand {} -body {
    value $tt q_gap
} -match hand -result 46.28423
test q_rev_by_hand {} -body {
    value $tt q_rev
} -match hand -result 173.0082

# The five switched stages lose 5 x 173.0082 fC / 2.818556 pF = 865.041 / 2818.556 = 0.3069092 V.
test v_rev_by_hand {} -body {
    value $tt v_rev
} -match hand -result 0.3069092

# R_on = 3003.908 / 4.055 = 740.7911 Ohm, R_on C = 740.7911 x 2.818556 pF = 2.087962 ns and
# t_x = 4.4 ns, so 2 t_x / (R_on C) = 4.214637 and exp(4.214637) - 1 = 66.66960. The window loses
# 6 x 2 x 10 uA / (100 MHz x 2.818556 pF) / 66.66960 = 0.4257499 V / 66.66960 = 6.385967 mV.
test v_window_by_hand {} -body {
    value $tt v_window
} -match hand -result 6.385967

# Solve the output stage by hand at 10 uA
# MS6 is nfet_g5v0d10v5 and MO pfet_g5v0d10v5, 4.055/0.5 um and 12.720/0.5 um in 2 fingers in
# design/vpp_pump.params, both at VSB 0 and VGS 2 alpha VDD = 2.28 V. Rows of
# build/tables/tt_27/switch_ron.tsv at L 0.5 um and VSB 0 (Ohm um):
#   VGS        2.2      2.3
#   nfet   3121.26  2974.57
#   pfet   11014.3  10391.7
#   MS6: R*W = 3121.26 - 0.8 x 146.69 = 3003.908, R_on = 3003.908 / 4.055 = 740.7911 Ohm
#   MO:  R*W = 11014.3 - 0.8 x 622.6 = 10516.22, R_on = 10516.22 / 12.720 = 826.7469 Ohm
# Each drops 2 I R_on, as MS does:
#   V_d6 = 2 x 10 uA x 740.7911 Ohm = 14.81582 mV
#   V_last = 2 x 10 uA x 826.7469 Ohm = 16.53494 mV
test v_d6_by_hand {MS6} -body {
    value $tt v_d6
} -match hand -result 0.01481582
test v_last_by_hand {MO} -body {
    value $tt v_last
} -match hand -result 0.01653494

# V_oc = VDD + 6 alpha VDD - V_d6 - V_last = 8.04 - 0.01481582 - 0.01653494 = 8.008649 V.
test v_oc_by_hand {} -body {
    value $tt v_oc
} -match hand -result 8.008649

# V_out = V_oc - 6 x 10 uA / (100 MHz x 2.818556 pF) - V_rev - V_window = 8.008649 - 0.2128749 -
# 0.3069092 - 0.006385967 = 8.008649 - 0.5261701 = 7.482479 V. The returned charge is 58 % of the
# loss.
test v_out_load_by_hand {} -body {
    value $tt v_out_load
} -match hand -result 7.482479

# Solve the output stage by hand at 45 uA
# The drops scale with the current: V_d6 = 2 x 45 uA x 740.7911 = 66.67120 mV and V_last =
# 2 x 45 uA x 826.7469 = 74.40722 mV, so V_oc = 8.04 - 0.1410784 = 7.898922 V. The droop is
# 6 x 45 uA / (100 MHz x 2.818556 pF) = 0.9579372 V and the window 4.5 x 6.385967 = 28.73685 mV, so
# V = 7.898922 - 0.9579372 - 0.3069092 - 0.02873685 = 7.898922 - 1.293583 = 6.605339 V.
test v_out_heavy_by_hand {} -body {
    value $tt v_out_heavy
} -match hand -result 6.605339

# Solve predict::output_stage alone at ss_120
# The sizes are the test's own, MS6 4.0/0.5 um and MO 12.0/0.5 um, at 45 uA, 100 MHz, C 3 pF,
# V_rev 0.2 V, R_on 1 kOhm and t_x 4.4 ns. Rows of build/tables/ss_120/switch_ron.tsv at L 0.5 um
# and VSB 0 (Ohm um):
#   VGS        2.2      2.3
#   nfet   4470.37  4253.24
#   pfet   14072.7  13331.5
# At VGS 2.28 V the nfet gives 4470.37 - 0.8 x 217.13 = 4296.666 and the pfet 14072.7 - 0.8 x
# 741.2 = 13479.74 Ohm um.
#   V_d6 = 2 x 45 uA x 4296.666 / 4.0 = 90 uA x 1074.167 Ohm = 96.67499 mV
#   V_last = 2 x 45 uA x 13479.74 / 12.0 = 90 uA x 1123.312 Ohm = 101.0980 mV
#   V_oc = 8.04 - 0.09667499 - 0.1010980 = 7.842227 V
#   droop 6 x 45 uA / (100 MHz x 3 pF) = 0.9 V, window 1.8 V / (exp(8.8 / 3) - 1) = 1.8 / 17.79016
#   = 101.1795 mV, so V = 7.842227 - 0.9 - 0.2 - 0.1011795 = 6.641047 V
# With the widths swapped each drop follows its own device and width: V_d6 = 90 uA x 4296.666 /
# 12.0 = 32.22500 mV and V_last = 90 uA x 13479.74 / 4.0 = 303.2942 mV.
set ss_ron [devices::load $tables ss_120 switch_ron]
proc output_stage_at_ss_120 {ms_w mo_w} {
    predict::output_stage $::ss_ron sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 \
        [dict create ms_w $ms_w ms_l 0.5 mo_w $mo_w mo_l 0.5] 6 1.2 0.95 45e-6 100e6 3e-12 0.2 1000.0 4.4e-9
}
proc all_by_hand {actual expected} {
    lmap a $actual e $expected { hand_value $e $a }
}
test output_stage_drops_at_ss_120_by_hand {V_d6, V_last, V_oc, V_out and the window} -body {
    all_by_hand [output_stage_at_ss_120 4.0 12.0] {0.09667499 0.1010980 7.842227 6.641047 0.1011795}
} -result {1 1 1 1 1}
test output_stage_drops_follow_each_device_swapped {MS6 12.0 um, MO 4.0 um} -body {
    all_by_hand [lrange [output_stage_at_ss_120 12.0 4.0] 0 1] {0.03222500 0.3032942}
} -result {1 1}
test output_stage_without_mo_width_fails {} -body {
    predict::output_stage $ss_ron sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 \
        {ms_w 4.0 ms_l 0.5 mo_l 0.5} 6 1.2 0.95 45e-6 100e6 3e-12 0.2 1000.0 4.4e-9
} -returnCodes error -match glob -result {*mo_w*}
test output_stage_with_garbled_ms_length_fails {L 0.55 um is no row of the table} -body {
    predict::output_stage $ss_ron sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 \
        {ms_w 4.0 ms_l 0.55 mo_w 12.0 mo_l 0.5} 6 1.2 0.95 45e-6 100e6 3e-12 0.2 1000.0 4.4e-9
} -returnCodes error -match glob -result {*L 0.55 um is not in the switch_ron table*}

# The returned charge counts as 5 x 100 MHz x 173.0082 fC / 6 = 14.41735 uA of load, so
# I = (7.898922 - 5.0) x 100 MHz x 2.818556 pF / 6 - 14.41735 = 2.898922 x 46.97594 - 14.41735
# = 136.1796 - 14.41735 = 121.7622 uA.
test i_at_vout_min_by_hand {} -body {
    value $tt i_at_vout_min
} -match hand -result 121.7622

# C = (6 x 45 uA + 5 x 100 MHz x 173.0082 fC) / (100 MHz x (7.898922 - 5.0)) = (270 + 86.50410)
# uA / 289.8922 MV/s = 1.229782 pF.
test c_for_heavy_by_hand {} -body {
    value $tt c_for_heavy
} -match hand -result 1.229782

# Compute the switch drop by hand
# MS is nfet_g5v0d10v5 at L 0.5 um, VSB 0 and VGS 2 alpha VDD = 2.28 V. Rows of
# build/tables/tt_27/switch_ron.tsv there (Ohm um):
#   VGS 2.2  3121.26
#   VGS 2.3  2974.57
# R_on W = 3121.26 - 0.8 x 146.69 = 3003.908 Ohm um, and MS is 4.055 um wide, so R_on = 740.7911
# Ohm. The transfer lasts t_x = (0.5 - 0.02 - 2 x 0.02) / 100 MHz = 4.4 ns. At 45 uA:
#   I R_on = 45 uA x 740.7911 Ohm = 33.33560 mV
#   I / (f C) = 45 uA / (100 MHz x 2.818556 pF) = 159.6562 mV
#   R_on C = 740.7911 x 2.818556 pF = 2.087962 ns, exp(-4.4 / 2.087962) = 0.1215635
#   159.6562 mV x 0.1215635 = 19.40837 mV, for a total of 52.74397 mV
# The decaying term is 37 % of the total.
test stage_drop_by_hand {} -body {
    value $tt stage_drop
} -match hand -result 52.74397

# Compute the regulation figures by hand
# trip = 0.6 x 8.8 = 5.28 V.
test trip_by_hand {} -body {
    value $tt v_trip
} -match hand -result 5.28

# decision_gates_same_cycle is 1, so a burst is 1 transfer.
test n_burst_by_hand {} -body {
    value $tt n_burst
} -result 1

# The load drains C_L + C_out = 10 + 41.81510 = 51.81510 pF for 0.5 + 0.02 + 2 x 0.02 = 0.56 of a
# period, so 0.56 x 10 uA / (100 MHz x 51.81510 pF) = 0.56 x 1.929939 mV = 1.080766 mV.
test ripple_open_by_hand {} -body {
    value $tt ripple_open
} -match hand -result 1.080766

# One transfer carries q = (8.008649 - 5.28) x 2.818556 pF / 6 = 2.728649 x 0.4697594 pF =
# 1.281809 pC. The loop delay is 2 periods, 20 ns.
#   1 q = 1.281809 pC, I t_delay = 10 uA x 20 ns = 0.2 pC
#   (1.281809 + 0.2) pC / 51.81510 pF = 28.59801 mV
# The load's share is 13 % of the ripple, and C_out 81 % of the capacitance.
test ripple_reg_by_hand {} -body {
    value $tt ripple_reg
} -match hand -result 28.59801

# sigma = 8.8 x 5 mV = 44 mV.
test trip_sigma_by_hand {} -body {
    value $tt trip_sigma
} -match hand -result 44.0

# The late transfer is q / C_total = 1.281809 pC / 51.81510 pF = 24.73813 mV, so the budget
# is 2.2 x 44 + 28.59801 + 24.73813 = 96.8 + 53.33614 = 150.1361 mV. The late transfer is
# 16 % of it.
test trip_budget_by_hand {} -body {
    value $tt trip_budget
} -match hand -result 150.1361

# room = min(5.6 - 5.28, 5.28 - 5.0) = 0.28 V.
test trip_room_by_hand {} -body {
    value $tt trip_room
} -match hand -result 280.0

# Compute the efficiency by hand
# At the trip the pump gives (8.008649 - 5.28) x 100 MHz x 2.818556 pF / 6 = 2.728649 x 46.97594
# uA = 128.18085 uA, so it runs 10 / 128.18085 = 7.801477 % of the cycles.
test duty_by_hand {} -body {
    value $tt duty
} -match hand -result 7.801477

# With six pumping capacitors, ceiling = 5.28 / (7 x 1.2) = 62.857143 %.
test ceiling_by_hand {} -body {
    value $tt eff_ceiling
} -match hand -result 62.857143

# P = 5.28^2 / 20 MOhm = 27.8784 / 20e6 = 1.39392 uW.
test p_divider_by_hand {} -body {
    value $tt p_divider
} -match hand -result 1.39392

# P = 165 fJ x 100 MHz = 16.5 uW.
test p_comparator_by_hand {} -body {
    value $tt p_comparator
} -match hand -result 16.5

# P = 0.07801477 x 1.5 pF x 1.2^2 x 100 MHz = 0.07801477 x 216 uW = 16.85119 uW.
test p_clock_by_hand {} -body {
    value $tt p_clock
} -match hand -result 16.85119

# P = 0.07801477 x 6 x 21.5 fF x 1.2^2 x 100 MHz = 0.07801477 x 18.576 uW = 1.449202 uW.
test p_bottom_plate_by_hand {} -body {
    value $tt p_bottom_plate
} -match hand -result 1.449202

# P_out = 5.28 V x 10 uA = 52.8 uW, and the ideal pump draws 52.8 / 0.6285714 = 84 uW. With the
# losses it draws 84 + 1.39392 + 16.5 + 16.85119 + 1.449202 = 120.1943 uW, so the efficiency is
# 52.8 / 120.1943 = 43.92887 %.
test efficiency_by_hand {} -body {
    value $tt efficiency
} -match hand -result 43.92887

# Compute the soft start by hand
# The output charges C_total from V_oc = 8.008649 V through 6 / (f C), so tau = 6 x 51.81510 /
# (2.818556 f) = 110.3014 / f. The clock runs CLK/4 and CLK/2 for 16 cycles each, then CLK.
#   step 1, 25 MHz: tau = 4.412054 us for 0.64 us, and exp(-0.64 / 4.412054) = 0.8649729; 5.0 V
#     would take 4.412054 x ln(6.808649 / 3.008649) = 3.60 us, so the output ends at
#     8.008649 - 6.808649 x 0.8649729 = 8.008649 - 5.889297 = 2.119352 V
#   step 2, 50 MHz: tau = 2.206027 us for 0.32 us; 5.0 V would take
#     2.206027 x ln(5.889297 / 3.008649) = 1.48 us, so the output ends at
#     8.008649 - 5.889297 x 0.8649729 = 8.008649 - 5.094082 = 2.914567 V
#   step 3, 100 MHz: tau = 1.103014 us, and 5.0 V takes
#     1.103014 x ln(5.094082 / 3.008649) = 1.103014 x 0.5265883 = 0.5808343 us
# t = 0.64 + 0.32 + 0.5808343 = 1.540834 us.
test t_settle_by_hand {} -body {
    value $tt t_settle
} -match hand -result 1.540834

# Each step's supply peak is 7 (V_oc - V_start) f C / 6, from its starting output above.
#   step 1: 7 x 6.808649 V x 25 MHz x 2.818556 pF / 6 = 7 x 6.808649 x 11.74399 uA = 0.5597249 mA
#   step 2: 7 x 5.889297 V x 23.48797 uA = 0.9682934 mA
#   step 3: 7 x 5.094082 V x 46.97594 uA = 1.675095 mA
test surge_step1_by_hand {} -body {
    value $tt i_surge_step1
} -match hand -result 0.5597249
test surge_step2_by_hand {} -body {
    value $tt i_surge_step2
} -match hand -result 0.9682934
test surge_step3_by_hand {} -body {
    value $tt i_surge_step3
} -match hand -result 1.675095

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
