# predict: every figure the tool predicts at one corner of the specification, from the pump
# equations (dickson), the corner's conditions (spec) and the design's inputs (inputs).
# Returns an ordered dict name -> {value unit why}; values in the unit named.
namespace eval predict {}

# The stage capacitance of a cap_mim_m3_1 of W x L um at the corner's cap setting (nom, high
# or low), as the kit's model computes it: ca * (W + dw) * (L + dw).
proc predict::mim_f {inputs w_um l_um cap} {
    set ca [inputs::number $inputs kit mim $cap ca_f_per_um2]
    set dw [inputs::number $inputs kit mim $cap dw_um]
    return [expr {$ca * ($w_um + $dw) * ($l_um + $dw)}]
}

# A bound of a specification row: e.g. the band's lower edge is row vout_min's min.
proc predict::bound {spec row bound} {
    set r [spec::row $spec $row]
    if {![dict exists $r $bound]} {
        return -code error "predict: row $row has no $bound"
    }
    return [dict get $r $bound]
}

# The load current of a row's `at`, e.g. 45 uA of load45_min.
proc predict::at_iload {spec row} {
    set r [spec::row $spec $row]
    if {![dict exists $r at iload]} {
        return -code error "predict: row $row has no at iload"
    }
    return [dict get $r at iload]
}

proc predict::figures {spec corner_name inputs} {
    set corner [spec::corner $spec $corner_name]
    set vdd [dict get $corner vdd]
    foreach p {iload cload fclk vref} { set $p [dict get $corner params $p] }

    set N [inputs::get $inputs choice stages]
    set sizes [inputs::get $inputs params pump_stage]
    set c [mim_f $inputs [dict get $sizes cap_w] [dict get $sizes cap_l] [dict get $corner cap]]
    set alpha [inputs::number $inputs estimate alpha]
    set v_last [inputs::number $inputs estimate v_last_v $corner_name]
    set c_out [inputs::number $inputs estimate c_out_f]
    set c_total [expr {$cload + $c_out}]
    set v_min [bound $spec vout_min min]
    set v_max [bound $spec vout_max max]
    set i_heavy [at_iload $spec load45_min]

    set f [dict create]
    dict set f c_stage [list [expr {$c * 1e12}] pF "cap_mim_m3_1 from the params at cap [dict get $corner cap]"]
    set v_oc [dickson::v_oc $N $vdd $alpha $v_last]
    dict set f v_oc [list $v_oc V "VDD + N alpha VDD - V_last"]
    dict set f v_out_load [list [dickson::v_out $v_oc $N $iload $fclk $c] V "open loop at the corner's iload"]
    dict set f v_out_heavy [list [dickson::v_out $v_oc $N $i_heavy $fclk $c] V "open loop at load45_min's iload"]
    dict set f i_at_vout_min [list [expr {1e6 * [dickson::i_at_v $v_oc $v_min $N $fclk $c]}] uA "deliverable at vout_min"]
    dict set f c_for_heavy [list [expr {1e12 * [dickson::c_for_i $v_oc $v_min $N $i_heavy $fclk]}] pF "stage capacitance for load45_min's iload at vout_min"]

    # Regulation: the trip point, the burst ripple of the phase plan and the trip budget (DR-08).
    set gain [inputs::number $inputs estimate divider_gain]
    set v_trip [expr {$vref * $gain}]
    set n_burst [dickson::n_burst_from_pipeline [inputs::get $inputs estimate decision_gates_same_cycle]]
    set t_delay [expr {[inputs::number $inputs estimate loop_delay_periods] / $fclk}]
    set ripple [dickson::ripple_reg_v $n_burst $v_oc $v_trip $c $N $cload $c_out $iload $t_delay]
    set late [expr {[dickson::q_transfer_c $v_oc $v_trip $c $N] / $c_total}]
    set sigma [expr {$gain * [inputs::number $inputs estimate comparator_sigma_v]}]
    set k [inputs::number $inputs estimate trip_sigmas]
    dict set f v_trip [list $v_trip V "VREF x divider gain"]
    dict set f n_burst [list $n_burst "" "transfers a burst, from the phase plan"]
    dict set f ripple_open [list [expr {1e3 * [dickson::ripple_open_v $iload $fclk $c_total]}] mV "I/(f (C_L + C_out))"]
    dict set f ripple_reg [list [expr {1e3 * $ripple}] mV "n_burst transfers and the loop delay's droop"]
    dict set f trip_sigma [list [expr {1e3 * $sigma}] mV "divider gain x comparator offset sigma"]
    dict set f trip_budget [list [expr {1e3 * ($k * $sigma + $ripple + $late)}] mV "k sigma + ripple + one late transfer"]
    dict set f trip_room [list [expr {1e3 * min($v_max - $v_trip, $v_trip - $v_min)}] mV "trip to the nearer edge of the band"]

    # Efficiency: the ceiling and the losses (DR-11); the clock and bottom plates switch only in
    # the fraction of cycles the pump runs, which is the load over the current it can give there.
    set duty [expr {$iload / [dickson::i_at_v $v_oc $v_trip $N $fclk $c]}]
    set p_div [dickson::p_divider_w $v_trip [inputs::number $inputs estimate divider_r_ohm]]
    set p_cmp [dickson::p_comparator_w [inputs::number $inputs estimate comparator_e_j] $fclk]
    set p_clk [expr {$duty * [dickson::p_clock_w [inputs::number $inputs estimate c_drive_f] $vdd $fclk]}]
    set p_bp [expr {$duty * [dickson::p_bottom_plate_w $N [inputs::number $inputs estimate c_bottom_plate_f] $vdd $fclk]}]
    dict set f duty [list [expr {100.0 * $duty}] % "cycles pumped in regulation"]
    dict set f eff_ceiling [list [expr {100.0 * [dickson::eff_ceiling $v_trip $N $vdd]}] % "V_out/((N+1) VDD)"]
    dict set f p_divider [list [expr {1e6 * $p_div}] uW ""]
    dict set f p_comparator [list [expr {1e6 * $p_cmp}] uW "clocked every cycle"]
    dict set f p_clock [list [expr {1e6 * $p_clk}] uW "drivers, at the duty"]
    dict set f p_bottom_plate [list [expr {1e6 * $p_bp}] uW "at the duty"]
    dict set f efficiency [list [expr {100.0 * [dickson::efficiency $v_trip $iload $N $vdd [list $p_div $p_cmp $p_clk $p_bp]]}] % "with the losses"]

    # Settling and surge through the soft-start steps, from VDD to the band's lower edge.
    set f_list {}
    set n_list {}
    set divisors [inputs::get $inputs estimate soft_start_divisors]
    foreach d $divisors {
        lappend f_list [expr {$fclk / $d}]
        lappend n_list [inputs::get $inputs estimate soft_start_cycles]
    }
    lset n_list end inf
    dict set f t_settle [list [expr {1e6 * [dickson::settle_s $v_oc $vdd $v_min $N $c $c_total $f_list $n_list]}] us "from VDD to vout_min"]
    set step 0
    foreach pair [dickson::surge_steps $v_oc $vdd $N $c $c_total $f_list $n_list] {
        incr step
        lassign $pair fk i_peak
        dict set f i_surge_step$step [list [expr {1e3 * $i_peak}] mA "supply peak at CLK/[lindex $divisors $step-1]"]
    }
    return $f
}
