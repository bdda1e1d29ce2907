# Dickson model tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tool lib dickson.tcl]

# Match results within 1e-6 relative
# Lists are compared element by element and words exactly. An expected 0 must come out exactly 0.
proc close_enough {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] == 1 && [llength [lindex $expected 0]] > 1} {
        return [close_enough [lindex $expected 0] [lindex $actual 0]]
    }
    if {[llength $expected] > 1} {
        foreach e $expected a $actual {
            if {![close_enough $e $a]} {
                return 0
            }
        }
        return 1
    }
    if {![string is double -strict $expected] || ![string is double -strict $actual]} {
        return [string equal $expected $actual]
    }
    if {$expected == 0} {
        return [expr {$actual == 0}]
    }
    return [expr {abs($actual - $expected) <= 1e-6 * abs($expected)}]
}
customMatch close close_enough

# ---- no-load output and droop

test v_oc_five_stages_no_drop_is_6p9 {hand estimate at alpha 0.95} -body {
    # 1.2 + 5 * 0.95 * 1.2 - 0 = 1.2 + 5.7 = 6.9 V
    dickson::v_oc 5 1.2 0.95 0
} -match close -result 6.9
test v_oc_last_stage_drop_0p9_gives_6p0 {native threshold at 5 V body bias} -body {
    # 6.9 - 0.9 = 6.0 V
    dickson::v_oc 5 1.2 0.95 0.9
} -match close -result 6.0
test alpha_is_c_over_c_plus_parasitic {} -body {
    # 1.9 pF / (1.9 + 0.1) pF = 0.95
    dickson::alpha 1.9e-12 0.1e-12
} -match close -result 0.95
test alpha_without_parasitic_is_one {c_par = 0 is allowed} -body {
    dickson::alpha 1.5e-12 0
} -match close -result 1.0
test droop_45ua_at_2p2pf {the 45 uA row} -body {
    # 5 * 45e-6 / (1e8 * 2.2e-12) = 2.25e-4 / 2.2e-4 = 1.0227273 V
    dickson::droop_v 5 45e-6 100e6 2.2e-12
} -match close -result 1.0227272727
test v_out_45ua_at_2p2pf_is_4p977 {C of about 2.2 pF for 5.0 V} -body {
    # 6.0 - 1.0227273 = 4.9772727 V
    dickson::v_out 6.0 5 45e-6 100e6 2.2e-12
} -match close -result 4.9772727273

# Switch drop by hand at 45 uA, R_on 712 Ohm, C 1.818 pF, 100 MHz and t_x 4.4 ns:
#   I R = 32.04 mV
#   I / (f C) = 247.525 mV, R C = 1.294416 ns, exp(-4.4 / 1.294416) = 0.033396
#   247.525 mV x 0.033396 = 8.266 mV, for a total of 40.307 mV
test switch_drop_by_hand {} -body {
    set v [dickson::switch_drop_v 45e-6 712 1.818e-12 100e6 4.4e-9]
    expr {abs($v - 0.0403068) < 2e-6}
} -result 1
test switch_drop_without_load_is_zero {} -body {
    dickson::switch_drop_v 0 712 1.818e-12 100e6 4.4e-9
} -result 0.0
test switch_drop_zero_resistance_fails {} -body {
    dickson::switch_drop_v 45e-6 0 1.818e-12 100e6 4.4e-9
} -returnCodes error -match glob -result {*r_on*}

test v_out_without_load_is_v_oc {} -body {
    dickson::v_out 6.0 5 0 100e6 2.2e-12
} -match close -result 6.0
test c_for_45ua_at_5v_is_2p25pf {45 uA at 5.0 V from V_oc 6.0 V} -body {
    # 5 * 45e-6 / (1e8 * (6.0 - 5.0)) = 2.25e-4 / 1e8 = 2.25e-12 F
    dickson::c_for_i 6.0 5.0 5 45e-6 100e6
} -match close -result 2.25e-12
test i_at_5v_with_2p25pf_is_45ua {the inverse of c_for_i} -body {
    # (6.0 - 5.0) * 1e8 * 2.25e-12 / 5 = 2.25e-4 / 5 = 45e-6 A
    dickson::i_at_v 6.0 5.0 5 100e6 2.25e-12
} -match close -result 45e-6
test i_at_v_oc_is_zero {the bound itself} -body {
    dickson::i_at_v 6.0 6.0 5 100e6 2.25e-12
} -match close -result 0
test i_just_below_v_oc_is_small_positive {just inside the bound} -body {
    # (6.0 - 5.999) * 1e8 * 2.25e-12 / 5 = 1e-3 * 2.25e-4 / 5 = 4.5e-8 A
    dickson::i_at_v 6.0 5.999 5 100e6 2.25e-12
} -match close -result 4.5e-8
test c_for_i_just_below_v_oc_is_large {just inside the bound} -body {
    # 5 * 45e-6 / (1e8 * 1e-3) = 2.25e-4 / 1e5 = 2.25e-9 F
    dickson::c_for_i 6.0 5.999 5 45e-6 100e6
} -match close -result 2.25e-9

# ---- charge returned backwards

test gate_charge_6ff_over_2p28v {} -body {
    # 6 fF * 2.28 V = 13.68 fC
    dickson::q_gate_c 6e-15 2.28
} -match close -result 13.68e-15
test edge_charge_in_triode {v 1.14 V below v_ov 1.5 V} -body {
    # area = 1.14^2 / 2 - 1.14^3 / (6 * 1.5) = 0.6498 - 1.481544 / 9 = 0.6498 - 0.164616 = 0.485184
    # q = 1.35 mS * 0.2 ns * 0.485184 / 1.14 = 2.7e-13 * 0.425600 = 114.912 fC
    dickson::q_edge_c 1.35e-3 1.5 1.14 0.2e-9
} -match close -result 114.912e-15
test edge_charge_past_saturation {v 1.14 V above v_ov 1.0 V} -body {
    # area = 1.0^2 / 3 + 1.0 / 2 * (1.14 - 1.0) = 0.333333 + 0.07 = 0.403333
    # q = 2.7e-13 * 0.403333 / 1.14 = 2.7e-13 * 0.353801 = 95.5263 fC
    dickson::q_edge_c 1.35e-3 1.0 1.14 0.2e-9
} -match close -result 95.52631579e-15
test edge_charge_at_v_ov_joins_both_laws {v = v_ov = 1.14 V} -body {
    # triode: 1.14^2 / 2 - 1.14^3 / (6 * 1.14) = 1.14^2 / 3 = 0.4332, as the saturated form gives
    # q = 2.7e-13 * 0.4332 / 1.14 = 2.7e-13 * 0.38 = 102.6 fC
    dickson::q_edge_c 1.35e-3 1.14 1.14 0.2e-9
} -match close -result 102.6e-15
test edge_charge_without_edge_is_zero {} -body {
    dickson::q_edge_c 1.35e-3 1.5 1.14 0
} -result 0.0
test edge_charge_zero_overdrive_fails {} -body {
    dickson::q_edge_c 1.35e-3 0 1.14 0.2e-9
} -returnCodes error -match glob -result {*v_ov*}
test gate_charge_negative_capacitance_fails {} -body {
    dickson::q_gate_c -1e-18 2.28
} -returnCodes error -match glob -result {*c_gate*}
test turn_off_time_9fc_at_90ua {} -body {
    # 6 fF * 1.5 V / (100 - 10) uA = 9 fC / 90 uA = 100 ps
    dickson::t_off_s 6e-15 1.5 100e-6 10e-6
} -match close -result 100e-12
test turn_off_with_mp_just_below_mn {} -body {
    # 6 fF * 1.5 V / (100 - 99.9) uA = 9 fC / 0.1 uA = 90 ns
    dickson::t_off_s 6e-15 1.5 100e-6 99.9e-6
} -match close -result 90e-9
test turn_off_with_mp_equal_to_mn_fails {} -body {
    dickson::t_off_s 6e-15 1.5 100e-6 100e-6
} -returnCodes error -match glob -result {*i_mp*not below*i_mn*}
test gap_charge_gap_shorter_than_turn_off {50 ps of 100 ps} -body {
    # 1 mA * 50 ps * (1 - 50 / (2 * 100)) = 50 fC * 0.75 = 37.5 fC
    dickson::q_gap_c 1e-3 100e-12 50e-12
} -match close -result 37.5e-15
test gap_charge_gap_longer_than_turn_off {200 ps of 100 ps} -body {
    # 1 mA * 100 ps / 2 = 50 fC
    dickson::q_gap_c 1e-3 100e-12 200e-12
} -match close -result 50e-15
test gap_charge_gap_equal_to_turn_off {} -body {
    dickson::q_gap_c 1e-3 100e-12 100e-12
} -match close -result 50e-15
test gap_charge_zero_turn_off_fails {} -body {
    dickson::q_gap_c 1e-3 0 50e-12
} -returnCodes error -match glob -result {*t_off*}
test returned_charge_loss_five_stages {} -body {
    # 5 * 150 fC / 1.8 pF = 750 fC / 1.8 pF = 416.667 mV
    dickson::v_rev 5 150e-15 1.8e-12
} -match close -result 0.4166666667
test returned_charge_loss_one_stage_is_a_fifth {} -body {
    # 150 fC / 1.8 pF = 83.333 mV
    dickson::v_rev 1 150e-15 1.8e-12
} -match close -result 0.0833333333
test returned_charge_loss_zero_stages_fails {} -body {
    dickson::v_rev 0 150e-15 1.8e-12
} -returnCodes error -match glob -result {*n_switched*}
test window_loss_six_transfers {R_on 740 Ohm, C 1.8 pF, t_x 4.4 ns, 10 uA} -body {
    # 6 * 2 * 10 uA / (100 MHz * 1.8 pF) = 12 * 55.5556 mV = 0.666667 V
    # 2 t_x / (R_on C) = 8.8 ns / 1.332 ns = 6.606607, exp = 739.96775
    # 0.666667 / 738.96775 = 0.902159 mV
    dickson::v_window 6 10e-6 100e6 1.8e-12 740 4.4e-9
} -match close -result 0.90215935e-3
test window_loss_in_the_fast_limit {t_x = R_on C / 200, where the loss nears N I R_on / (f t_x)} -body {
    # 2 t_x / (R_on C) = 0.01, exp(0.01) - 1 = 0.010050167
    # 0.666667 V / 0.010050167 = 66.33389 V; N I R_on / (f t_x) = 6 * 10 uA * 740 / 0.6660 = 66.667 V
    dickson::v_window 6 10e-6 100e6 1.8e-12 740 6.66e-12
} -match close -result 66.33389
test window_loss_zero_resistance_fails {} -body {
    dickson::v_window 6 10e-6 100e6 1.8e-12 0 4.4e-9
} -returnCodes error -match glob -result {*r_on*}

# ---- ripple

test ripple_open_10ua_into_10pf {} -body {
    # 10e-6 / (1e8 * 10e-12) = 1e-5 / 1e-3 = 10 mV
    dickson::ripple_open_v 10e-6 100e6 10e-12
} -match close -result 0.010
test transfer_charge_is_0p42pc {1.4 V * 1.5 pF / 5} -body {
    # (6.7 - 5.3) * 1.5e-12 / 5 = 2.1e-12 / 5 = 0.42e-12 C
    dickson::q_transfer_c 6.7 5.3 1.5e-12 5
} -match close -result 0.42e-12
test ripple_two_transfers_into_15pf_is_56mv {two transfers, load term off} -body {
    # 2 * 0.42 pC / (10 + 5) pF = 0.84 / 15 = 56 mV
    dickson::ripple_reg_v 2 6.7 5.3 1.5e-12 5 10e-12 5e-12 0 0
} -match close -result 0.056
test ripple_with_load_over_two_periods {two transfers with the load term} -body {
    # (0.84 pC + 10e-6 * 20e-9) / 15 pF = (0.84 + 0.2) pC / 15 pF = 69.333 mV
    dickson::ripple_reg_v 2 6.7 5.3 1.5e-12 5 10e-12 5e-12 10e-6 20e-9
} -match close -result 0.0693333333
test ripple_one_transfer_is_half_the_burst_term {n_burst = 1: the other phase gated} -body {
    # 1 * 0.42 pC / 15 pF = 28 mV
    dickson::ripple_reg_v 1 6.7 5.3 1.5e-12 5 10e-12 5e-12 0 0
} -match close -result 0.028
test c_total_for_50mv_is_20p8pf {about 21 pF for 50 mV} -body {
    # (2 * 0.42 pC + 10e-6 * 2 / 100e6) / 50 mV = (0.84 + 0.2) pC / 0.05 V = 20.8 pF
    dickson::c_total_for_ripple 2 6.7 5.3 1.5e-12 5 10e-6 20e-9 0.050
} -match close -result 20.8e-12
test c_total_for_ripple_inverts_ripple_reg {20.8 pF as 15.8 + 5 pF gives back 50 mV} -body {
    dickson::ripple_reg_v 2 6.7 5.3 1.5e-12 5 15.8e-12 5e-12 10e-6 20e-9
} -match close -result 0.050
test n_burst_is_two_with_the_pipeline {phase plan} -body {
    dickson::n_burst_from_pipeline false
} -result 2
test n_burst_is_one_when_a_decision_gates_the_same_cycle {} -body {
    dickson::n_burst_from_pipeline true
} -result 1

# ---- efficiency and losses

test eff_ceiling_at_5p3v_is_73p6pct {5.3 V over six times 1.2 V} -body {
    # 5.3 / ((5 + 1) * 1.2) = 5.3 / 7.2 = 0.7361111
    dickson::eff_ceiling 5.3 5 1.2
} -match close -result 0.7361111111
test eff_ceiling_at_6_vdd_is_one {the bound itself} -body {
    # 7.2 / (6 * 1.2) = 1
    dickson::eff_ceiling 7.2 5 1.2
} -match close -result 1.0
test p_divider_4uw_at_5p5v {divider loss 4 uW} -body {
    # 5.5^2 / 7.5625e6 = 30.25 / 7.5625e6 = 4e-6 W
    dickson::p_divider_w 5.5 7.5625e6
} -match close -result 4e-6
test p_divider_20mohm_at_5p3v {20 MOhm divider} -body {
    # 5.3^2 / 20e6 = 28.09 / 20e6 = 1.4045e-6 W
    dickson::p_divider_w 5.3 20e6
} -match close -result 1.4045e-6
test p_comparator_16p5uw_at_100mhz {165 fJ a decision} -body {
    # 165e-15 * 1e8 = 16.5e-6 W
    dickson::p_comparator_w 165e-15 100e6
} -match close -result 16.5e-6
test p_clock_100ff_at_1p2v_100mhz {} -body {
    # 100e-15 * 1.2^2 * 1e8 = 100e-15 * 1.44 * 1e8 = 14.4e-6 W
    dickson::p_clock_w 100e-15 1.2 100e6
} -match close -result 14.4e-6
test p_bottom_plate_five_stages_20ff {} -body {
    # 5 * 20e-15 * 1.44 * 1e8 = 100e-15 * 1.44e8 = 14.4e-6 W
    dickson::p_bottom_plate_w 5 20e-15 1.2 100e6
} -match close -result 14.4e-6
test efficiency_dr11_is_59p5pct {55 uW out, 72 uW ideal in, 4 + 16.5 uW lost} -body {
    # P_out = 5.5 * 10e-6 = 55 uW; ceiling 5.5 / 7.2; ideal in = 55 * 7.2 / 5.5 = 72 uW
    # (= 6 * 10 uA * 1.2 V); in = 72 + 4 + 16.5 = 92.5 uW; 55 / 92.5 = 0.5945946
    dickson::efficiency 5.5 10e-6 5 1.2 {4e-6 16.5e-6}
} -match close -result 0.5945945946
test efficiency_without_losses_is_the_ceiling {} -body {
    # 5.5 / 7.2 = 0.7638889
    dickson::efficiency 5.5 10e-6 5 1.2 {}
} -match close -result 0.7638888889

# ---- settling and surge

# The case below has N = 5, C = 1.5 pF, C_total = 10 pF and V_oc = 6.0 V, and settles from 1.2 V
# to 5.0 V. At 100 MHz, tau = 5 * 10e-12 / (1e8 * 1.5e-12) = 5e-11 / 1.5e-4 = 333.333 ns, and at
# 25 MHz it is 1333.333 ns. A step of n cycles decays (V_oc - v) by exp(-n * C / (N * C_total))
# whatever its clock, so 16 cycles give exp(-16 * 1.5 / 50) = exp(-0.48) = 0.6187834.

test settle_one_step_at_100mhz_is_522ns {under 1 us at full rate} -body {
    # tau * ln((6.0 - 1.2) / (6.0 - 5.0)) = 333.333 ns * ln 4.8 = 333.333 * 1.5686159 = 522.872 ns
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {100e6} {inf}
} -match close -result 522.8719726e-9
test settle_two_steps_quarter_then_full_rate {soft start: 16 cycles at CLK/4, then CLK} -body {
    # step 1: 16 / 25e6 = 640 ns, v = 6.0 - 4.8 * exp(-0.48) = 6.0 - 2.9701603 = 3.0298397 V;
    # step 2: 333.333 ns * ln((6.0 - 3.0298397) / 1.0) = 333.333 * (ln 4.8 - 0.48)
    #         = 522.872 - 160 = 362.872 ns; total 640 + 362.872 = 1002.872 ns
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {25e6 100e6} {16 inf}
} -match close -result 1002.8719726e-9
test settle_two_steps_trace {the same case, step by step} -body {
    dickson::settle_trace 6.0 1.2 5.0 5 1.5e-12 10e-12 {25e6 100e6} {16 inf}
} -match close -result {{640e-9 3.0298397193} {1002.8719726e-9 5.0}}
test settle_reached_in_first_step_ignores_later_steps {100 cycles = 1 us > 522.872 ns} -body {
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {100e6 25e6} {100 inf}
} -match close -result 522.8719726e-9
test settle_trace_stops_at_target {} -body {
    dickson::settle_trace 6.0 1.2 5.0 5 1.5e-12 10e-12 {100e6 25e6} {100 inf}
} -match close -result {{522.8719726e-9 5.0}}
test settle_trace_lists_every_step_when_target_missed {10 cycles at 100 MHz: 100 ns} -body {
    # 6.0 - 4.8 * exp(-10 * 1.5 / 50) = 6.0 - 4.8 * exp(-0.3) = 6.0 - 4.8 * 0.74081822
    #     = 6.0 - 3.5559275 = 2.4440725 V
    dickson::settle_trace 6.0 1.2 5.0 5 1.5e-12 10e-12 {100e6} {10}
} -match close -result {{100e-9 2.4440725407}}
test settle_just_below_v_oc_is_finite {just inside the bound} -body {
    # 333.333 ns * ln(4.8 / 1e-3) = 333.333 * ln 4800 = 333.333 * 8.4763711 = 2825.457 ns
    dickson::settle_s 6.0 1.2 5.999 5 1.5e-12 10e-12 {100e6} {inf}
} -match close -result 2825.4570e-9
test surge_at_start_is_144ua_out {hand estimate at full rate} -body {
    # (6.0 - 1.2) * 1e8 * 1.5e-12 / 5 = 4.8 * 1.5e-4 / 5 = 144e-6 A
    dickson::surge_a 6.0 1.2 5 100e6 1.5e-12
} -match close -result 144e-6
test supply_current_is_six_times_output {N + 1 = 6} -body {
    # 6 * 144e-6 = 864e-6 A
    dickson::supply_current_a 144e-6 5
} -match close -result 864e-6
test surge_one_step_at_full_rate_is_864ua {} -body {
    dickson::surge_steps 6.0 1.2 5 1.5e-12 10e-12 {100e6} {inf}
} -match close -result {{100e6 864e-6}}
test surge_soft_start_three_steps {CLK/4, CLK/2, CLK, 16 cycles each but the last} -body {
    # step 1 at 1.2 V: 6 * 4.8 * 25e6 * 1.5e-12 / 5 = 6 * 4.8 * 7.5 uA = 216 uA
    # step 2 at 6.0 - 4.8 * exp(-0.48) = 3.0298397 V: 6 * 2.9701603 * 15 uA = 267.3144 uA
    # step 3 at 6.0 - 4.8 * exp(-0.96) = 4.1621141 V: 6 * 1.8378859 * 30 uA = 330.8195 uA
    dickson::surge_steps 6.0 1.2 5 1.5e-12 10e-12 {25e6 50e6 100e6} {16 16 inf}
} -match close -result {{25e6 216e-6} {50e6 267.3144253e-6} {100e6 330.8194535e-6}}

# ---- bad input fails, naming the input

test stage_count_zero_fails {} -body {
    dickson::v_oc 0 1.2 0.95 0
} -returnCodes error -match glob -result {dickson::v_oc: N must be a positive whole number*}
test stage_count_negative_fails {} -body {
    dickson::droop_v -5 45e-6 100e6 2.2e-12
} -returnCodes error -match glob -result {*N must be a positive whole number*-5*}
test stage_count_fraction_fails {} -body {
    dickson::i_at_v 6.0 5.0 2.5 100e6 2.2e-12
} -returnCodes error -match glob -result {*N must be a positive whole number*2.5*}
test capacitance_zero_fails {} -body {
    dickson::droop_v 5 45e-6 100e6 0
} -returnCodes error -match glob -result {dickson::droop_v: c must be positive, not 0}
test capacitance_negative_fails {} -body {
    dickson::alpha -1.5e-12 0.1e-12
} -returnCodes error -match glob -result {dickson::alpha: c must be positive*}
test parasitic_negative_fails {} -body {
    dickson::alpha 1.5e-12 -0.1e-12
} -returnCodes error -match glob -result {dickson::alpha: c_par must not be negative*}
test frequency_negative_fails {} -body {
    dickson::v_out 6.0 5 45e-6 -100e6 2.2e-12
} -returnCodes error -match glob -result {dickson::v_out: f must be positive, not -100e6}
test frequency_zero_fails {} -body {
    dickson::c_for_i 6.0 5.0 5 45e-6 0
} -returnCodes error -match glob -result {dickson::c_for_i: f must be positive*}
test non_number_fails {} -body {
    dickson::droop_v 5 abc 100e6 2.2e-12
} -returnCodes error -match glob -result {dickson::droop_v: i 'abc' is not a number}
test nan_fails {} -body {
    dickson::ripple_open_v NaN 100e6 10e-12
} -returnCodes error -match glob -result {*i 'NaN' is not a number}
test inf_fails {} -body {
    dickson::ripple_open_v 10e-6 Inf 10e-12
} -returnCodes error -match glob -result {*f 'Inf' is not a number}
test empty_fails {} -body {
    dickson::p_clock_w {} 1.2 100e6
} -returnCodes error -match glob -result {*c_drive '' is not a number}
test leading_zero_is_decimal_not_octal {Tcl 8.6 reads 010 as 8} -body {
    # 10 * 1e-6 / (1e8 * 1e-12) = 1e-5 / 1e-4 = 0.1 V (octal 8 would give 0.08)
    dickson::droop_v 010 1e-6 100e6 1e-12
} -match close -result 0.1
test alpha_above_one_fails {} -body {
    dickson::v_oc 5 1.2 1.05 0
} -returnCodes error -match glob -result {*alpha must not exceed 1*}
test negative_last_stage_drop_fails {} -body {
    dickson::v_oc 5 1.2 0.95 -0.9
} -returnCodes error -match glob -result {*v_last must not be negative*}
test negative_load_current_fails {} -body {
    dickson::v_out 6.0 5 -45e-6 100e6 2.2e-12
} -returnCodes error -match glob -result {*i must not be negative*}

# Check each bound from both sides
test i_at_v_just_above_v_oc_fails {} -body {
    dickson::i_at_v 6.0 6.001 5 100e6 2.25e-12
} -returnCodes error -match glob -result \
    {dickson::i_at_v: output v = 6.001 V is above v_oc = 6.0 V*}
test c_for_i_at_v_oc_fails {} -body {
    dickson::c_for_i 6.0 6.0 5 45e-6 100e6
} -returnCodes error -match glob -result {dickson::c_for_i: output v = 6.0 V is not below v_oc*}
test c_for_i_above_v_oc_fails {} -body {
    dickson::c_for_i 6.0 6.5 5 45e-6 100e6
} -returnCodes error -match glob -result {*v = 6.5 V is not below v_oc*}
test v_out_just_within_short_circuit_current {just inside the bound} -body {
    # short-circuit current 6.0 * 1e8 * 2.2e-12 / 5 = 1.32e-3 / 5 = 264 uA
    # 6.0 - 5 * 263e-6 / 2.2e-4 = 6.0 - 5.9772727 = 0.0227273 V
    dickson::v_out 6.0 5 263e-6 100e6 2.2e-12
} -match close -result 0.0227272727
test v_out_just_past_short_circuit_current_fails {} -body {
    dickson::v_out 6.0 5 265e-6 100e6 2.2e-12
} -returnCodes error -match glob -result \
    {dickson::v_out: load i = 0.000265 A exceeds the short-circuit current 0.000264 A*}
test transfer_at_v_reg_equal_v_oc_fails {} -body {
    dickson::q_transfer_c 6.0 6.0 1.5e-12 5
} -returnCodes error -match glob -result {*v_reg = 6.0 V is not below v_oc*}
test ripple_reg_above_v_oc_fails {} -body {
    dickson::ripple_reg_v 2 5.7 5.8 1.5e-12 5 10e-12 5e-12 10e-6 20e-9
} -returnCodes error -match glob -result {dickson::q_transfer_c: v_reg = 5.8 V is not below v_oc*}
test ripple_reg_without_output_capacitance_fails {} -body {
    dickson::ripple_reg_v 2 6.7 5.3 1.5e-12 5 0 0 10e-6 20e-9
} -returnCodes error -match glob -result {dickson::ripple_reg_v: c_l + c_out must be positive*}
test ripple_target_zero_fails {} -body {
    dickson::c_total_for_ripple 2 6.7 5.3 1.5e-12 5 10e-6 20e-9 0
} -returnCodes error -match glob -result {*dv must be positive*}
test n_burst_zero_fails {} -body {
    dickson::ripple_reg_v 0 6.7 5.3 1.5e-12 5 10e-12 5e-12 0 0
} -returnCodes error -match glob -result {*n_burst must be a positive whole number*}
test pipeline_flag_not_boolean_fails {} -body {
    dickson::n_burst_from_pipeline maybe
} -returnCodes error -match glob -result {*decision_gates_same_cycle 'maybe' is not a boolean}
test eff_ceiling_just_above_6_vdd_fails {} -body {
    dickson::eff_ceiling 7.201 5 1.2
} -returnCodes error -match glob -result \
    {dickson::eff_ceiling: v_out = 7.201 V is above (N + 1) * vdd*}
test efficiency_negative_loss_fails {} -body {
    dickson::efficiency 5.5 10e-6 5 1.2 {4e-6 -16.5e-6}
} -returnCodes error -match glob -result {dickson::efficiency: loss 1 must not be negative*}
test efficiency_garbled_loss_fails {} -body {
    dickson::efficiency 5.5 10e-6 5 1.2 {4e-6 16.5uW}
} -returnCodes error -match glob -result {dickson::efficiency: loss 1 '16.5uW' is not a number}
test divider_resistance_zero_fails {} -body {
    dickson::p_divider_w 5.5 0
} -returnCodes error -match glob -result {*r_total must be positive*}
test comparator_rate_negative_fails {} -body {
    dickson::p_comparator_w 165e-15 -1e8
} -returnCodes error -match glob -result {*f_decision must be positive*}
test bottom_plate_zero_stages_fails {} -body {
    dickson::p_bottom_plate_w 0 20e-15 1.2 100e6
} -returnCodes error -match glob -result {*N must be a positive whole number*}
test settle_target_at_v_oc_fails {never reached} -body {
    dickson::settle_s 6.0 1.2 6.0 5 1.5e-12 10e-12 {100e6} {inf}
} -returnCodes error -match glob -result \
    {dickson::settle_s: v_target = 6.0 V is not below v_oc*never reaches it}
test settle_target_above_v_oc_fails {} -body {
    dickson::settle_trace 6.0 1.2 6.5 5 1.5e-12 10e-12 {100e6} {inf}
} -returnCodes error -match glob -result \
    {dickson::settle_trace: v_target = 6.5 V is not below v_oc*}
test settle_steps_ending_below_target_fail {10 cycles reach only 2.444 V} -body {
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {100e6} {10}
} -returnCodes error -match glob -result \
    {dickson::settle_s: the steps end at 1e-7 s with the output at 2.444*below v_target = 5.0 V}
test settle_start_at_target_fails {v0 not below v_target} -body {
    dickson::settle_s 6.0 5.0 5.0 5 1.5e-12 10e-12 {100e6} {inf}
} -returnCodes error -match glob -result {*v0 = 5.0 V is not below v_target*}
test settle_inf_before_last_step_fails {} -body {
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {25e6 100e6} {inf 16}
} -returnCodes error -match glob -result {*only the last entry of n_cycles_list may be inf}
test settle_lists_of_unequal_length_fail {} -body {
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {25e6 50e6 100e6} {16 inf}
} -returnCodes error -match glob -result {*f_list has 3 entries but n_cycles_list has 2}
test settle_empty_steps_fail {} -body {
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {} {}
} -returnCodes error -match glob -result {*f_list is empty}
test settle_negative_step_frequency_fails {} -body {
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {-25e6 100e6} {16 inf}
} -returnCodes error -match glob -result {*f_list entry must be positive, not -25e6}
test settle_zero_cycles_fails {} -body {
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 10e-12 {25e6 100e6} {0 inf}
} -returnCodes error -match glob -result {*n_cycles_list entry must be a positive whole number*}
test settle_zero_output_capacitance_fails {} -body {
    dickson::settle_s 6.0 1.2 5.0 5 1.5e-12 0 {100e6} {inf}
} -returnCodes error -match glob -result {*c_total must be positive*}
test surge_above_v_oc_fails {} -body {
    dickson::surge_a 6.0 6.5 5 100e6 1.5e-12
} -returnCodes error -match glob -result {dickson::surge_a: output v = 6.5 V is above v_oc*}
test surge_steps_start_at_v_oc_fails {} -body {
    dickson::surge_steps 6.0 6.0 5 1.5e-12 10e-12 {100e6} {inf}
} -returnCodes error -match glob -result {dickson::surge_steps: v0 = 6.0 V is not below v_oc*}
test supply_current_negative_fails {} -body {
    dickson::supply_current_a -144e-6 5
} -returnCodes error -match glob -result {*i_out must not be negative*}

# Read the failure count before cleanupTests resets it
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
