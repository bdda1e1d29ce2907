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
# The smallest term of any figure below is V_window's 13.08 mV of the 5.75 V of V_out (2.3e-3 of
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
# stage's own, and alpha 0.95. design/vpp_pump.params gives the stage 2 units (cap_units) and
# pump_core 23 (cout_units), all 30 x 30 um.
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
# A 30 x 30 um unit is 900 ca + 120 cp = 1.799935 + 0.018113 = 1.818048 pF, and its perimeter
# is 1.0 % of it. The stage has 2 units, so C = 2 x 1.818048 = 3.636096 pF.
test stage_capacitance_by_hand {} -body {
    value $tt c_stage
} -match hand -result 3.636096
test stage_capacitance_near_the_kit_formula {2 x 2.00 fF/um2 x 30.15^2 = 3.636090 pF within 0.1 %} -body {
    near [value $tt c_stage] 3.636090 1e-3
} -result 1
test stage_capacitance_follows_cap_corner {ss_120 has cap high: 2 x 2.23 x 30.245^2 = 4.0798 pF} -body {
    near [value [predict::figures $spec ss_120 $inputs $tables] c_stage] 4.0798298 1e-3
} -result 1

# pump_core has 23 units, so C_out = 23 x 1.818048 = 41.81510 pF.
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

# The five switched stages lose 5 x 173.0082 fC / 3.636096 pF = 865.041 / 3636.096 = 0.2379038 V.
test v_rev_by_hand {} -body {
    value $tt v_rev
} -match hand -result 0.2379038

# R_on = 3003.908 / 4.055 = 740.7911 Ohm, R_on C = 740.7911 x 3.636096 pF = 2.693588 ns and
# t_x = 4.4 ns, so 2 t_x / (R_on C) = 3.267018 and exp(3.267018) - 1 = 25.23300. The window loses
# 6 x 2 x 10 uA / (100 MHz x 3.636096 pF) / 25.23300 = 0.3300243 V / 25.23300 = 13.07907 mV.
test v_window_by_hand {} -body {
    value $tt v_window
} -match hand -result 13.07907

# Solve the output stage by hand at 10 uA
# MO and MD6 are 18/1 um, so each carries 10 / 18 = 0.555556 uA/um. Rows of
# build/tables/tt_27/native_drop.tsv at L 1 um (V), at 0.5 and 0.63 uA/um:
#   VSB 5.0  0.862374  0.871926
#   VSB 5.5  0.919905  0.929429
#   VSB 6.0  0.976541  0.986037
# The current is read on a log scale, t = ln(0.555556 / 0.5) / ln(0.63 / 0.5) = 0.105361 /
# 0.231112 = 0.455886, which gives 0.866729 at VSB 5.0, 0.924247 at 5.5 and 0.980870 at 6.0,
# 0.057518 and 0.056623 apart. VSB is read linearly between these.
#
# Each of three passes starts from V (the trip point 5.28 V in the first) and takes V_last at VSB
# V, V_d6 at VSB V + V_last - alpha VDD = V + V_last - 1.14, V_oc = VDD + 6 alpha VDD - V_d6 -
# V_last = 8.04 - V_d6 - V_last and V = V_oc - 6 x 10 uA / (100 MHz x 3.636096 pF) - V_rev -
# V_window = V_oc - 0.165012 - 0.237904 - 0.013079 = V_oc - 0.415995.
#   pass 1, V 5.28:
#     V_last = 0.866729 + 0.56 x 0.057518 = 0.898939, at VSB 5.038939
#     V_d6 = 0.866729 + 0.077878 x 0.057518 = 0.871208
#     V_oc = 6.269853, V = 5.853858
#   pass 2, V 5.853858:
#     V_last = 0.924247 + 0.707716 x 0.056623 = 0.964320, at VSB 5.678178
#     V_d6 = 0.924247 + 0.356356 x 0.056623 = 0.944425
#     V_oc = 6.131255, V = 5.715260
#   pass 3, V 5.715260:
#     V_last = 0.924247 + 0.430520 x 0.056623 = 0.948624, at VSB 5.523884
#     V_d6 = 0.924247 + 0.047768 x 0.056623 = 0.926952
#     V_oc = 6.164424, V = 5.748429
test v_last_by_hand {pass 3} -body {
    value $tt v_last
} -match hand -result 0.948624
test v_d6_by_hand {pass 3} -body {
    value $tt v_d6
} -match hand -result 0.926952

# V_oc = 8.04 - 0.926952 - 0.948624 = 6.164424 V.
test v_oc_by_hand {} -body {
    value $tt v_oc
} -match hand -result 6.164424

# V_out = 6.164424 - 0.415995 = 5.748429 V. The returned charge is 57 % of the loss.
test v_out_load_by_hand {} -body {
    value $tt v_out_load
} -match hand -result 5.748429

# Solve the output stage by hand at 45 uA
# Each device carries 45 / 18 = 2.5 uA/um, a row of the table, so only VSB is interpolated. Rows
# at L 1 um and 2.5 uA/um (V):
#   VSB 3.5  0.76704
#   VSB 4.0  0.827737
#   VSB 4.5  0.887137
#   VSB 5.0  0.94541
#   VSB 5.5  1.00269
# The passes run as at 10 uA, with V = V_oc - 6 x 45 uA / (100 MHz x 3.636096 pF) - V_rev -
# 4.5 V_window = V_oc - 0.742555 - 0.237904 - 0.058856 = V_oc - 1.039314.
#   pass 1, V 5.28:
#     V_last = 0.94541 + 0.56 x 0.05728 = 0.977487, at VSB 5.117487
#     V_d6 = 0.94541 + 0.234974 x 0.05728 = 0.958869
#     V_oc = 6.103644, V = 5.064330
#   pass 2, V 5.064330:
#     V_last = 0.94541 + 0.128660 x 0.05728 = 0.952780, at VSB 4.877110
#     V_d6 = 0.887137 + 0.754220 x 0.058273 = 0.931088
#     V_oc = 6.156132, V = 5.116818
#   pass 3, V 5.116818:
#     V_last = 0.94541 + 0.233636 x 0.05728 = 0.9587927, at VSB 4.935611
#     V_d6 = 0.887137 + 0.871222 x 0.058273 = 0.9379057
#     V_oc = 6.1433016, V = 5.103987
test v_out_heavy_by_hand {pass 3} -body {
    value $tt v_out_heavy
} -match hand -result 5.103987

# The returned charge counts as 5 x 100 MHz x 173.0082 fC / 6 = 14.41735 uA of load, so
# I = (6.1433016 - 5.0) x 100 MHz x 3.636096 pF / 6 - 14.41735 = 1.1433016 x 60.60160 - 14.41735
# = 69.28590 - 14.41735 = 54.86855 uA.
test i_at_vout_min_by_hand {} -body {
    value $tt i_at_vout_min
} -match hand -result 54.86855

# C = (6 x 45 uA + 5 x 100 MHz x 173.0082 fC) / (100 MHz x (6.1433016 - 5.0)) = (270 + 86.50409)
# uA / 114.33016 MV/s = 3.118198 pF.
test c_for_heavy_by_hand {} -body {
    value $tt c_for_heavy
} -match hand -result 3.118198

# Compute the switch drop by hand
# MS is nfet_g5v0d10v5 at L 0.5 um, VSB 0 and VGS 2 alpha VDD = 2.28 V. Rows of
# build/tables/tt_27/switch_ron.tsv there (Ohm um):
#   VGS 2.2  3121.26
#   VGS 2.3  2974.57
# R_on W = 3121.26 - 0.8 x 146.69 = 3003.908 Ohm um, and MS is 4.055 um wide, so R_on = 740.7911
# Ohm. The transfer lasts t_x = (0.5 - 0.02 - 2 x 0.02) / 100 MHz = 4.4 ns. At 45 uA:
#   I R_on = 45 uA x 740.7911 Ohm = 33.33560 mV
#   I / (f C) = 45 uA / (100 MHz x 3.636096 pF) = 123.7591 mV
#   R_on C = 740.7911 x 3.636096 pF = 2.693588 ns, exp(-4.4 / 2.693588) = 0.1952432
#   123.7591 mV x 0.1952432 = 24.16313 mV, for a total of 57.49873 mV
# The decaying term is 42 % of the total.
test stage_drop_by_hand {} -body {
    value $tt stage_drop
} -match hand -result 57.49873

# Compute the regulation figures by hand
# trip = 0.6 x 8.8 = 5.28 V.
test trip_by_hand {} -body {
    value $tt v_trip
} -match hand -result 5.28

# decision_gates_same_cycle is 0, so a burst is 2 transfers.
test n_burst_by_hand {} -body {
    value $tt n_burst
} -result 2

# The load drains C_L + C_out = 10 + 41.81510 = 51.81510 pF for 0.5 + 0.02 + 2 x 0.02 = 0.56 of a
# period, so 0.56 x 10 uA / (100 MHz x 51.81510 pF) = 0.56 x 1.929939 mV = 1.080766 mV.
test ripple_open_by_hand {} -body {
    value $tt ripple_open
} -match hand -result 1.080766

# One transfer carries q = (6.164424 - 5.28) x 3.636096 pF / 6 = 0.884424 x 0.606016 pF =
# 0.5359751 pC. The loop delay is 2 periods, 20 ns.
#   2 q = 1.0719502 pC, I t_delay = 10 uA x 20 ns = 0.2 pC
#   (1.0719502 + 0.2) pC / 51.81510 pF = 24.54787 mV
# The load's share is 16 % of the ripple, and C_out 81 % of the capacitance.
test ripple_reg_by_hand {} -body {
    value $tt ripple_reg
} -match hand -result 24.54787

# sigma = 8.8 x 5 mV = 44 mV.
test trip_sigma_by_hand {} -body {
    value $tt trip_sigma
} -match hand -result 44.0

# The late transfer is q / C_total = 0.5359751 pC / 51.81510 pF = 10.34399 mV, so the budget
# is 2.2 x 44 + 24.54787 + 10.34399 = 96.8 + 34.89186 = 131.69186 mV. The late transfer is
# 7.9 % of it.
test trip_budget_by_hand {} -body {
    value $tt trip_budget
} -match hand -result 131.69186

# room = min(5.6 - 5.28, 5.28 - 5.0) = 0.28 V.
test trip_room_by_hand {} -body {
    value $tt trip_room
} -match hand -result 280.0

# Compute the efficiency by hand
# At the trip the pump gives (6.164424 - 5.28) x 100 MHz x 3.636096 pF / 6 = 0.884424 x 60.60160
# uA = 53.59751 uA, so it runs 10 / 53.59751 = 18.65758 % of the cycles.
test duty_by_hand {} -body {
    value $tt duty
} -match hand -result 18.65758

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

# P = 0.1865758 x 1.5 pF x 1.2^2 x 100 MHz = 0.1865758 x 216 uW = 40.30038 uW.
test p_clock_by_hand {} -body {
    value $tt p_clock
} -match hand -result 40.30038

# P = 0.1865758 x 6 x 21.5 fF x 1.2^2 x 100 MHz = 0.1865758 x 18.576 uW = 3.465832 uW.
test p_bottom_plate_by_hand {} -body {
    value $tt p_bottom_plate
} -match hand -result 3.465832

# P_out = 5.28 V x 10 uA = 52.8 uW, and the ideal pump draws 52.8 / 0.6285714 = 84 uW. With the
# losses it draws 84 + 1.39392 + 16.5 + 40.30038 + 3.465832 = 145.6601 uW, so the efficiency is
# 52.8 / 145.6601 = 36.24877 %.
test efficiency_by_hand {} -body {
    value $tt efficiency
} -match hand -result 36.24877

# Compute the soft start by hand
# The output charges C_total from V_oc = 6.164424 V through 6 / (f C), so tau = 6 x 51.81510 /
# (3.636096 f) = 85.50121 / f. The clock runs CLK/4 and CLK/2 for 16 cycles each, then CLK.
#   step 1, 25 MHz: tau = 3.420049 us for 0.64 us, and exp(-0.64 / 3.420049) = 0.8293344; 5.0 V
#     would take 3.420049 x ln(4.964424 / 1.164424) = 4.96 us, so the output ends at
#     6.164424 - 4.964424 x 0.8293344 = 6.164424 - 4.117168 = 2.047256 V
#   step 2, 50 MHz: tau = 1.710024 us for 0.32 us; 5.0 V would take
#     1.710024 x ln(4.117168 / 1.164424) = 2.16 us, so the output ends at
#     6.164424 - 4.117168 x 0.8293344 = 6.164424 - 3.414509 = 2.749915 V
#   step 3, 100 MHz: tau = 0.8550121 us, and 5.0 V takes
#     0.8550121 x ln(3.414509 / 1.164424) = 0.8550121 x 1.075807 = 0.919828 us
# t = 0.64 + 0.32 + 0.919828 = 1.879828 us.
test t_settle_by_hand {} -body {
    value $tt t_settle
} -match hand -result 1.879828

# Each step's supply peak is 7 (V_oc - V_start) f C / 6, from its starting output above.
#   step 1: 7 x 4.964424 V x 25 MHz x 3.636096 pF / 6 = 7 x 4.964424 x 15.15040 uA = 0.5264911 mA
#   step 2: 7 x 4.117168 V x 30.30080 uA = 0.8732743 mA
#   step 3: 7 x 3.414509 V x 60.60160 uA = 1.448473 mA
test surge_step1_by_hand {} -body {
    value $tt i_surge_step1
} -match hand -result 0.5264911
test surge_step2_by_hand {} -body {
    value $tt i_surge_step2
} -match hand -result 0.8732743
test surge_step3_by_hand {} -body {
    value $tt i_surge_step3
} -match hand -result 1.448473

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
