# Pump figure prediction
namespace eval predict {}

# Compute the MIM capacitance
proc predict::mim_f {mim w_um l_um} {
    set ca [dict get $mim ca_f_per_um2]
    set cp [dict get $mim cp_f_per_um]
    return [expr {$ca * $w_um * $l_um + $cp * 2.0 * ($w_um + $l_um)}]
}

# Solve the output stage drops
# MO is biased at VPP over the substrate and MD6 at the low level of node 6. Because V_out and
# both drops depend on each other, three fixed passes are run from the trip point.
proc predict::output_stage {native out n_caps vdd alpha i f c v_start} {
    set v $v_start
    foreach pass {1 2 3} {
        set v_last [devices::native_drop $native [dict get $out mo_l] $v [expr {$i / [dict get $out mo_w]}]]
        set vsb_d6 [expr {$v + $v_last - $alpha * $vdd}]
        set v_d6 [devices::native_drop $native [dict get $out md_l] $vsb_d6 [expr {$i / [dict get $out md_w]}]]
        set v_oc [dickson::v_oc $n_caps $vdd $alpha [expr {$v_d6 + $v_last}]]
        set v [dickson::v_out $v_oc $n_caps $i $f $c]
    }
    return [list $v_d6 $v_last $v_oc $v]
}

# Get a bound of a row
proc predict::bound {spec row bound} {
    set r [spec::row $spec $row]
    if {![dict exists $r $bound]} {
        return -code error "predict: row $row has no $bound"
    }
    return [dict get $r $bound]
}

# Get the load of a row
proc predict::at_iload {spec row} {
    set r [spec::row $spec $row]
    if {![dict exists $r at iload]} {
        return -code error "predict: row $row has no at iload"
    }
    return [dict get $r at iload]
}

# Predict every figure at one corner
proc predict::figures {spec corner_name inputs tables} {
    set corner [spec::corner $spec $corner_name]
    set vdd [dict get $corner vdd]
    foreach p {iload cload fclk vref} { set $p [dict get $corner params $p] }

    # Gather the sizes and bounds
    # The output stage has its own pumping capacitor, so N stages give N + 1 capacitors.
    set N [inputs::get $inputs choice stages]
    set n_caps [expr {$N + 1}]
    set sizes [inputs::get $inputs params pump_stage]
    set out [inputs::get $inputs params pump_out]
    set core [inputs::get $inputs params pump_core]
    set mim [devices::mim [devices::load $tables $corner_name mim]]
    set native [devices::load $tables $corner_name native_drop]
    set c [mim_f $mim [dict get $sizes cap_w] [dict get $sizes cap_l]]
    set c_out [expr {[dict get $core cout_units] * [mim_f $mim [dict get $core cout_w] [dict get $core cout_l]]}]
    set alpha [inputs::number $inputs estimate alpha]
    set c_total [expr {$cload + $c_out}]
    set v_min [bound $spec vout_min min]
    set v_max [bound $spec vout_max max]
    set i_heavy [at_iload $spec load45_min]
    set gain [inputs::number $inputs estimate divider_gain]
    set v_trip [expr {$vref * $gain}]

    # Predict the output under load
    set f [dict create]
    dict set f c_stage [list [expr {$c * 1e12}] pF "cap_mim_m3_1 of the params, the corner's MIM table"]
    dict set f c_out [list [expr {$c_out * 1e12}] pF "pump_core's output capacitor"]
    lassign [output_stage $native $out $n_caps $vdd $alpha $iload $fclk $c $v_trip] v_d6 v_last v_oc v_out
    dict set f v_d6 [list $v_d6 V "MD6's drop at the load"]
    dict set f v_last [list $v_last V "MO's drop at the load"]
    dict set f v_oc [list $v_oc V "VDD + 6 alpha VDD - V_d6 - V_last"]
    dict set f v_out_load [list $v_out V "open loop at the corner's iload"]
    lassign [output_stage $native $out $n_caps $vdd $alpha $i_heavy $fclk $c $v_trip] - - v_oc_heavy v_out_heavy
    dict set f v_out_heavy [list $v_out_heavy V "open loop at load45_min's iload"]
    dict set f i_at_vout_min [list [expr {1e6 * [dickson::i_at_v $v_oc_heavy $v_min $n_caps $fclk $c]}] uA "deliverable at vout_min"]
    dict set f c_for_heavy [list [expr {1e12 * [dickson::c_for_i $v_oc_heavy $v_min $n_caps $i_heavy $fclk]}] pF "stage capacitance for load45_min's iload at vout_min"]
    # Predict the switch drop
    # R_on is read at VSB 0 because the p-well sits at the previous node, with 2 alpha VDD of gate
    # drive. The transfer lasts half a period less the non-overlap gap and two edges.
    set ron [expr {[devices::ron [devices::load $tables $corner_name switch_ron] \
        [inputs::get $inputs choice switch] [dict get $sizes ms_l] 0 [expr {2.0 * $alpha * $vdd}]] \
        / [dict get $sizes ms_w]}]
    set t_x [expr {(0.5 - [inputs::number $inputs choice clock_gap_fraction] \
        - 2.0 * [inputs::number $inputs choice clock_edge_fraction]) / $fclk}]
    dict set f stage_drop [list [expr {1e3 * [dickson::switch_drop_v $i_heavy $ron $c $fclk $t_x]}] mV "MS at load45_min's iload, end of transfer"]

    # Predict the regulation figures
    set n_burst [dickson::n_burst_from_pipeline [inputs::get $inputs estimate decision_gates_same_cycle]]
    set t_delay [expr {[inputs::number $inputs estimate loop_delay_periods] / $fclk}]
    set ripple [dickson::ripple_reg_v $n_burst $v_oc $v_trip $c $n_caps $cload $c_out $iload $t_delay]
    set late [expr {[dickson::q_transfer_c $v_oc $v_trip $c $n_caps] / $c_total}]
    set sigma [expr {$gain * [inputs::number $inputs estimate comparator_sigma_v]}]
    set k [inputs::number $inputs estimate trip_sigmas]
    dict set f v_trip [list $v_trip V "VREF x divider gain"]
    dict set f n_burst [list $n_burst "" "transfers a burst, from the phase plan"]
    # Scale the open-loop ripple by t_off, because the output diode conducts only while node 6 is
    # high and the load drains C_L + C_out for the rest of the period. Over a whole period,
    # I/(f C_L) read 45 to 65 % high against the chain bench at the CI corners.
    set t_off [expr {0.5 + [inputs::number $inputs choice clock_gap_fraction] \
        + 2.0 * [inputs::number $inputs choice clock_edge_fraction]}]
    dict set f ripple_open [list [expr {1e3 * $t_off * [dickson::ripple_open_v $iload $fclk $c_total]}] mV "I t_off/(C_L + C_out)"]
    dict set f ripple_reg [list [expr {1e3 * $ripple}] mV "n_burst transfers and the loop delay's droop"]
    dict set f trip_sigma [list [expr {1e3 * $sigma}] mV "divider gain x comparator offset sigma"]
    dict set f trip_budget [list [expr {1e3 * ($k * $sigma + $ripple + $late)}] mV "k sigma + ripple + one late transfer"]
    dict set f trip_room [list [expr {1e3 * min($v_max - $v_trip, $v_trip - $v_min)}] mV "trip to the nearer edge of the band"]

    # Predict the efficiency and losses
    # Scale the clock and bottom-plate losses by the duty, because in regulation the pump runs
    # only for the load over the current it can give at the trip point.
    set duty [expr {$iload / [dickson::i_at_v $v_oc $v_trip $n_caps $fclk $c]}]
    set p_div [dickson::p_divider_w $v_trip [inputs::number $inputs estimate divider_r_ohm]]
    set p_cmp [dickson::p_comparator_w [inputs::number $inputs estimate comparator_e_j] $fclk]
    set p_clk [expr {$duty * [dickson::p_clock_w [inputs::number $inputs estimate c_drive_f] $vdd $fclk]}]
    set p_bp [expr {$duty * [dickson::p_bottom_plate_w $n_caps [inputs::number $inputs estimate c_bottom_plate_f] $vdd $fclk]}]
    dict set f duty [list [expr {100.0 * $duty}] % "cycles pumped in regulation"]
    dict set f eff_ceiling [list [expr {100.0 * [dickson::eff_ceiling $v_trip $n_caps $vdd]}] % "V_out/((n_caps + 1) VDD)"]
    dict set f p_divider [list [expr {1e6 * $p_div}] uW ""]
    dict set f p_comparator [list [expr {1e6 * $p_cmp}] uW "clocked every cycle"]
    dict set f p_clock [list [expr {1e6 * $p_clk}] uW "drivers, at the duty"]
    dict set f p_bottom_plate [list [expr {1e6 * $p_bp}] uW "at the duty"]
    dict set f efficiency [list [expr {100.0 * [dickson::efficiency $v_trip $iload $n_caps $vdd [list $p_div $p_cmp $p_clk $p_bp]]}] % "with the losses"]

    # Predict settling and surge
    set f_list {}
    set n_list {}
    set divisors [inputs::get $inputs estimate soft_start_divisors]
    foreach d $divisors {
        lappend f_list [expr {$fclk / $d}]
        lappend n_list [inputs::get $inputs estimate soft_start_cycles]
    }
    lset n_list end inf
    dict set f t_settle [list [expr {1e6 * [dickson::settle_s $v_oc $vdd $v_min $n_caps $c $c_total $f_list $n_list]}] us "from VDD to vout_min"]
    set step 0
    foreach pair [dickson::surge_steps $v_oc $vdd $n_caps $c $c_total $f_list $n_list] {
        incr step
        lassign $pair fk i_peak
        dict set f i_surge_step$step [list [expr {1e3 * $i_peak}] mA "supply peak at CLK/[lindex $divisors $step-1]"]
    }
    return $f
}
