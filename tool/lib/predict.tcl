# Pump figure prediction
namespace eval predict {}

# Compute the MIM capacitance
proc predict::mim_f {mim w_um l_um} {
    set ca [dict get $mim ca_f_per_um2]
    set cp [dict get $mim cp_f_per_um]
    return [expr {$ca * $w_um * $l_um + $cp * 2.0 * ($w_um + $l_um)}]
}

# Compute pump_core's output capacitance
# Series pairs give half a unit each, so a quarter of the units' sum.
proc predict::c_out_f {core mim} {
    foreach key {cout_units cout_w cout_l cout_plate} {
        if {![dict exists $core $key]} {
            return -code error "predict: pump_core has no $key"
        }
    }
    set c [expr {[dict get $core cout_units] * [mim_f $mim [dict get $core cout_w] [dict get $core cout_l]]}]
    switch -- [dict get $core cout_plate] {
        vdd { return $c }
        pair { return [expr {$c / 4.0}] }
        default {
            return -code error "predict: pump_core's cout_plate '[dict get $core cout_plate]' is neither vdd nor pair"
        }
    }
}

# Find a threshold from the switch table
# The triode conductance at 50 mV is extrapolated to zero from its steepest step along VGS at
# VSB 0, which is the usual linear extrapolation at the peak transconductance.
proc predict::threshold {table device l} {
    set best ""
    set last ""
    foreach vgs [dict get $table vgs] {
        set g [expr {1.0 / [devices::ron $table $device $l 0 $vgs]}]
        if {$last ne ""} {
            lassign $last v0 g0
            set slope [expr {($g - $g0) / ($vgs - $v0)}]
            if {$best eq "" || $slope > [lindex $best 0]} {
                set best [list $slope [expr {$v0 - $g0 / $slope}]]
            }
        }
        set last [list $vgs $g]
    }
    if {$best eq "" || !([lindex $best 0] > 0)} {
        return -code error "predict: [devices::shown $table] gives $device no rising conductance"
    }
    return [lindex $best 1]
}

# Find a switch's conductance and saturation current
# The saturation current of the square law is g V_ov / 2, with g the triode conductance at VGS.
proc predict::switch_drive {table device l w vgs} {
    set g [expr {$w / [devices::ron $table $device $l 0 $vgs]}]
    set v_ov [expr {$vgs - [threshold $table $device $l]}]
    return [list $g $v_ov [expr {$v_ov > 0 ? $g * $v_ov / 2.0 : 0.0}]]
}

# Estimate the charge each stage returns backwards
# MS holds 2 alpha VDD of gate drive while PREV falls, and MN and MP each see alpha VDD in the gap.
proc predict::reverse_charge {table device_n device_p sizes alpha vdd fclk edge gap cox} {
    set v [expr {$alpha * $vdd}]
    set ms_w [dict get $sizes ms_w]
    set ms_l [dict get $sizes ms_l]
    lassign [switch_drive $table $device_n $ms_l $ms_w [expr {2.0 * $v}]] g_ms v_ov_ms
    lassign [switch_drive $table $device_n [dict get $sizes mn_l] [dict get $sizes mn_w] $v] - - i_mn
    lassign [switch_drive $table $device_p [dict get $sizes mp_l] [dict get $sizes mp_w] $v] - - i_mp
    if {!($v_ov_ms > 0)} {
        return -code error "predict: MS has no gate drive above threshold at 2 alpha VDD = [expr {2.0 * $v}] V"
    }

    # Sum the gate, edge and gap charges
    set c_gate [expr {$cox * $ms_w * $ms_l}]
    set q_gate [dickson::q_gate_c $c_gate [expr {2.0 * $v}]]
    set q_edge [dickson::q_edge_c $g_ms $v_ov_ms $v [expr {$edge / $fclk}]]
    set x [expr {min($v, $v_ov_ms)}]
    set i_back [expr {$g_ms * ($x - $x * $x / (2.0 * $v_ov_ms))}]
    set t_off [dickson::t_off_s $c_gate $v_ov_ms $i_mn $i_mp]
    set q_gap [dickson::q_gap_c $i_back $t_off [expr {$gap / $fclk}]]
    return [dict create q_gate $q_gate q_edge $q_edge q_gap $q_gap \
        q_rev [expr {$q_gate + $q_edge + $q_gap}] t_off $t_off i_back $i_back]
}

# Solve the output stage drops
# MS6 and MO are switches gated by GA at 2 alpha VDD with their bodies near their sources, so each
# drops 2 I R_on, as MS does. The returned charge and the transfer window lower V_out.
proc predict::output_stage {table device_n device_p out n_caps vdd alpha i f c v_rev r_on t_x} {
    set vgs [expr {2.0 * $alpha * $vdd}]
    set v_d6 [expr {2.0 * $i * [devices::ron $table $device_n [dict get $out ms_l] 0 $vgs] / [dict get $out ms_w]}]
    set v_last [expr {2.0 * $i * [devices::ron $table $device_p [dict get $out mo_l] 0 $vgs] / [dict get $out mo_w]}]
    set window [dickson::v_window $n_caps $i $f $c $r_on $t_x]
    set v_oc [dickson::v_oc $n_caps $vdd $alpha [expr {$v_d6 + $v_last}]]
    set v [expr {[dickson::v_out $v_oc $n_caps $i $f $c] - $v_rev - $window}]
    return [list $v_d6 $v_last $v_oc $v $window]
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
# SUPPLY, when given, replaces the corner's VDD, and the corner's tables are kept. The figures
# that the pump cannot reach at such a supply (the current at vout_min, regulation and settling)
# are then left out. At the corner's own supply they stay errors, because every one must hold there.
proc predict::figures {spec corner_name inputs tables {supply ""}} {
    set corner [spec::corner $spec $corner_name]
    set own_supply [expr {$supply eq ""}]
    if {$own_supply} {
        set vdd [dict get $corner vdd]
    } elseif {[ngspice::not_a_number $supply] ne "" || !($supply > 0)} {
        return -code error "predict: a supply of '$supply' V is no positive number"
    } else {
        set vdd $supply
    }
    foreach p {iload cload fclk vref} { set $p [dict get $corner params $p] }

    # Gather the sizes and bounds
    # The output stage has its own pumping capacitor, so N stages give N + 1 capacitors.
    set N [inputs::get $inputs choice stages]
    set n_caps [expr {$N + 1}]
    set sizes [inputs::get $inputs params pump_stage]
    set out [inputs::get $inputs params pump_out]
    set core [inputs::get $inputs params pump_core]
    set mim [devices::mim [devices::load $tables $corner_name mim]]
    set c [expr {[dict get $sizes cap_units] * [mim_f $mim [dict get $sizes cap_w] [dict get $sizes cap_l]]}]
    set c_out [c_out_f $core $mim]
    set alpha [inputs::number $inputs estimate alpha]
    set c_total [expr {$cload + $c_out}]
    set v_min [bound $spec vout_min min]
    set v_max [bound $spec vout_max max]
    set i_heavy [at_iload $spec load45_min]
    set gain [inputs::number $inputs estimate divider_gain]
    set v_trip [expr {$vref * $gain}]

    # Estimate the returned charge
    # R_on is read at VSB 0 because the p-well sits at the previous node, with 2 alpha VDD of gate
    # drive. The transfer lasts half a period less the non-overlap gap and two edges.
    set switch_ron [devices::load $tables $corner_name switch_ron]
    set device_n [inputs::get $inputs choice switch]
    set device_p [string map {nfet pfet} $device_n]
    set ron [expr {[devices::ron $switch_ron $device_n [dict get $sizes ms_l] 0 [expr {2.0 * $alpha * $vdd}]] \
        / [dict get $sizes ms_w]}]
    set gap [inputs::number $inputs choice clock_gap_fraction]
    set edge [inputs::number $inputs choice clock_edge_fraction]
    set t_x [expr {(0.5 - $gap - 2.0 * $edge) / $fclk}]
    set rev [reverse_charge $switch_ron $device_n $device_p $sizes $alpha $vdd $fclk $edge $gap \
        [inputs::number $inputs estimate gate_cap_f_per_um2]]
    set q_rev [dict get $rev q_rev]
    set v_rev [dickson::v_rev $N $q_rev $c]

    # Predict the output under load
    set f [dict create]
    dict set f c_stage [list [expr {$c * 1e12}] pF "cap_mim_m3_1 of the params, the corner's MIM table"]
    dict set f c_out [list [expr {$c_out * 1e12}] pF "pump_core's output capacitor"]
    dict set f q_gate [list [expr {1e15 * [dict get $rev q_gate]}] fC "MS's gate charge over 2 alpha VDD, NEXT to PREV"]
    dict set f q_edge [list [expr {1e15 * [dict get $rev q_edge]}] fC "MS back while PREV falls"]
    dict set f q_gap [list [expr {1e15 * [dict get $rev q_gap]}] fC "MS back in the gap until MN turns it off"]
    dict set f q_rev [list [expr {1e15 * $q_rev}] fC "returned a stage and cycle"]
    dict set f v_rev [list $v_rev V "N q_rev / C"]
    lassign [output_stage $switch_ron $device_n $device_p $out $n_caps $vdd $alpha $iload $fclk $c $v_rev $ron $t_x] \
        v_d6 v_last v_oc v_out window
    dict set f v_d6 [list $v_d6 V "MS6's drop at the load"]
    dict set f v_last [list $v_last V "MO's drop at the load"]
    dict set f v_oc [list $v_oc V "VDD + 6 alpha VDD - V_d6 - V_last"]
    dict set f v_window [list [expr {1e3 * $window}] mV "transfers cut short by the gap and edges"]
    dict set f v_out_load [list $v_out V "open loop at the corner's iload"]
    lassign [output_stage $switch_ron $device_n $device_p $out $n_caps $vdd $alpha $i_heavy $fclk $c $v_rev $ron $t_x] \
        - - v_oc_heavy v_out_heavy
    dict set f v_out_heavy [list $v_out_heavy V "open loop at load45_min's iload"]
    # Count the returned charge as load
    # Each of the N switched transfers carries q_rev besides the n_caps transfers' I/f.
    set i_back [expr {$N * $fclk * $q_rev / $n_caps}]
    if {$own_supply || $v_oc_heavy > $v_min} {
        set i_min [expr {[dickson::i_at_v $v_oc_heavy $v_min $n_caps $fclk $c] - $i_back}]
        dict set f i_at_vout_min [list [expr {1e6 * $i_min}] uA "deliverable at vout_min"]
        dict set f c_for_heavy [list [expr {1e12 * [dickson::c_for_i $v_oc_heavy $v_min $n_caps [expr {$i_heavy + $i_back}] $fclk]}] pF "stage capacitance for load45_min's iload at vout_min"]
    }
    # Predict the switch drop
    dict set f stage_drop [list [expr {1e3 * [dickson::switch_drop_v $i_heavy $ron $c $fclk $t_x]}] mV "MS at load45_min's iload, end of transfer"]

    # Predict the regulation figures
    set n_burst [dickson::n_burst_from_pipeline [inputs::get $inputs estimate decision_gates_same_cycle]]
    set t_delay [expr {[inputs::number $inputs estimate loop_delay_periods] / $fclk}]
    set regulates [expr {$own_supply || $v_oc > $v_trip}]
    if {$regulates} {
        set ripple [dickson::ripple_reg_v $n_burst $v_oc $v_trip $c $n_caps $cload $c_out $iload $t_delay]
        set late [expr {[dickson::q_transfer_c $v_oc $v_trip $c $n_caps] / $c_total}]
    }
    set sigma [expr {$gain * [inputs::number $inputs estimate comparator_sigma_v]}]
    set k [inputs::number $inputs estimate trip_sigmas]
    dict set f v_trip [list $v_trip V "VREF x divider gain"]
    dict set f n_burst [list $n_burst "" "transfers a burst, from the phase plan"]
    # Scale the open-loop ripple by t_off, because MO conducts only while node 6 is
    # high and the load drains C_L + C_out for the rest of the period. Over a whole period,
    # I/(f C_L) read 45 to 65 % high against the chain bench at the CI corners.
    set t_off [expr {0.5 + [inputs::number $inputs choice clock_gap_fraction] \
        + 2.0 * [inputs::number $inputs choice clock_edge_fraction]}]
    dict set f ripple_open [list [expr {1e3 * $t_off * [dickson::ripple_open_v $iload $fclk $c_total]}] mV "I t_off/(C_L + C_out)"]
    if {$regulates} {
        dict set f ripple_reg [list [expr {1e3 * $ripple}] mV "n_burst transfers and the loop delay's droop"]
    }
    dict set f trip_sigma [list [expr {1e3 * $sigma}] mV "divider gain x comparator offset sigma"]
    if {$regulates} {
        dict set f trip_budget [list [expr {1e3 * ($k * $sigma + $ripple + $late)}] mV "k sigma + ripple + one late transfer"]
    }
    dict set f trip_room [list [expr {1e3 * min($v_max - $v_trip, $v_trip - $v_min)}] mV "trip to the nearer edge of the band"]
    if {!$regulates} {
        return $f
    }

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
    if {$own_supply || $v_oc > $v_min} {
        dict set f t_settle [list [expr {1e6 * [dickson::settle_s $v_oc $vdd $v_min $n_caps $c $c_total $f_list $n_list]}] us "from VDD to vout_min"]
    }
    set step 0
    foreach pair [dickson::surge_steps $v_oc $vdd $n_caps $c $c_total $f_list $n_list] {
        incr step
        lassign $pair fk i_peak
        dict set f i_surge_step$step [list [expr {1e3 * $i_peak}] mA "supply peak at CLK/[lindex $divisors $step-1]"]
    }
    return $f
}
