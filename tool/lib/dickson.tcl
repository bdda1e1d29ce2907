# Dickson pump equations
namespace eval dickson {}

# Check a decimal number
# Accept decimal text only, because Tcl 8.6 reads "010" as octal 8, and keep NaN and Inf out of
# the formulas.
proc dickson::number {who name value} {
    set decimal {^\s*[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?\s*$}
    if {![regexp $decimal $value]} {
        return -code error "$who: $name '$value' is not a number"
    }
    set x [scan $value %g]
    if {!($x > -Inf && $x < Inf)} {
        return -code error "$who: $name '$value' is out of range"
    }
    return $x
}

# Check a positive number
proc dickson::positive {who name value} {
    set x [number $who $name $value]
    if {$x <= 0} {
        return -code error "$who: $name must be positive, not $value"
    }
    return $x
}

# Check a non-negative number
proc dickson::non_negative {who name value} {
    set x [number $who $name $value]
    if {$x < 0} {
        return -code error "$who: $name must not be negative, not $value"
    }
    return $x
}

# Check a count
proc dickson::count {who name value} {
    if {![regexp {^\s*\+?[0-9]+\s*$} $value]} {
        return -code error "$who: $name must be a positive whole number, not '$value'"
    }
    set n [scan $value %d]
    if {$n <= 0} {
        return -code error "$who: $name must be a positive whole number, not $value"
    }
    return $n
}

# Compute the coupling ratio alpha
# C_par is the top-plate parasitic that shares each clock swing with the stage capacitor
# (Dickson, IEEE JSSC 1976).
proc dickson::alpha {c c_par} {
    set who dickson::alpha
    set c [positive $who c $c]
    set c_par [non_negative $who c_par $c_par]
    return [expr {$c / ($c + $c_par)}]
}

# Compute the open-circuit output
# Only the output stage drops V_last, because it has no following node to drive its switch. The
# switches of the Wu-Chang stages lose no threshold.
proc dickson::v_oc {N vdd alpha v_last} {
    set who dickson::v_oc
    set N [count $who N $N]
    set vdd [positive $who vdd $vdd]
    set alpha [positive $who alpha $alpha]
    if {$alpha > 1} {
        return -code error "$who: alpha must not exceed 1, not $alpha"
    }
    set v_last [non_negative $who v_last $v_last]
    return [expr {$vdd + $N * $alpha * $vdd - $v_last}]
}

# Compute the droop under load
# Dickson (IEEE JSSC 1976) divides by C + C_par. Taking C alone predicts more droop.
proc dickson::droop_v {N i f c} {
    set who dickson::droop_v
    set N [count $who N $N]
    set i [non_negative $who i $i]
    set f [positive $who f $f]
    set c [positive $who c $c]
    return [expr {$N * $i / ($f * $c)}]
}

# Compute the switch drop at transfer end
# The recharge of the stage capacitor starts one cycle's charge I/(f C) short, and the shortfall
# decays with R_on C over the window t_x on top of I R_on (the drop of benches/stage.spice).
proc dickson::switch_drop_v {i r_on c f t_x} {
    set who dickson::switch_drop_v
    set i [non_negative $who i $i]
    set r_on [positive $who r_on $r_on]
    set c [positive $who c $c]
    set f [positive $who f $f]
    set t_x [positive $who t_x $t_x]
    return [expr {$i * $r_on + $i / ($f * $c) * exp(-$t_x / ($r_on * $c))}]
}

# Compute the gate charge returned
# MP charges the gate of MS from NEXT and MN empties it into PREV, so each cycle carries
# C_gate V_swing from NEXT back to PREV.
proc dickson::q_gate_c {c_gate v_swing} {
    set who dickson::q_gate_c
    set c_gate [non_negative $who c_gate $c_gate]
    set v_swing [non_negative $who v_swing $v_swing]
    return [expr {$c_gate * $v_swing}]
}

# Compute the conduction back through an edge
# While PREV falls by v over t_edge, the gate of MS still follows NEXT, so MS conducts back with
# its full overdrive v_ov and a drain voltage that ramps from 0 to v. The current is the square
# law in triode, g (x - x^2 / (2 v_ov)), and g v_ov / 2 once x passes v_ov, averaged over the ramp.
proc dickson::q_edge_c {g_on v_ov v t_edge} {
    set who dickson::q_edge_c
    set g_on [non_negative $who g_on $g_on]
    set v_ov [positive $who v_ov $v_ov]
    set v [positive $who v $v]
    set t_edge [non_negative $who t_edge $t_edge]
    if {$v <= $v_ov} {
        set area [expr {$v * $v / 2.0 - $v ** 3 / (6.0 * $v_ov)}]
    } else {
        set area [expr {$v_ov * $v_ov / 3.0 + $v_ov / 2.0 * ($v - $v_ov)}]
    }
    return [expr {$g_on * $t_edge * $area / $v}]
}

# Compute the turn-off time of MS
# MN, at its gap drive, removes the gate charge above threshold against MP's current.
proc dickson::t_off_s {c_gate v_ov i_mn i_mp} {
    set who dickson::t_off_s
    set c_gate [positive $who c_gate $c_gate]
    set v_ov [non_negative $who v_ov $v_ov]
    set i_mn [positive $who i_mn $i_mn]
    set i_mp [non_negative $who i_mp $i_mp]
    if {$i_mp >= $i_mn} {
        return -code error "$who: MP's i_mp = $i_mp A is not below MN's i_mn = $i_mn A; the gate\
            of MS is never pulled down"
    }
    return [expr {$c_gate * $v_ov / ($i_mn - $i_mp)}]
}

# Compute the conduction back in a gap
# The back current of MS falls from i_back to 0 as its gate drive falls over t_off, and a gap
# longer than t_off adds nothing.
proc dickson::q_gap_c {i_back t_off t_gap} {
    set who dickson::q_gap_c
    set i_back [non_negative $who i_back $i_back]
    set t_off [positive $who t_off $t_off]
    set t_gap [non_negative $who t_gap $t_gap]
    set t [expr {min($t_gap, $t_off)}]
    return [expr {$i_back * $t * (1.0 - $t / (2.0 * $t_off))}]
}

# Compute the loss of the returned charge
# Each of the n_switched transfers carries q_rev forward again besides the load's I/f.
proc dickson::v_rev {n_switched q_rev c} {
    set who dickson::v_rev
    set n_switched [count $who n_switched $n_switched]
    set q_rev [non_negative $who q_rev $q_rev]
    set c [positive $who c $c]
    return [expr {$n_switched * $q_rev / $c}]
}

# Compute the loss of the short transfer window
# Two stage capacitors share one transfer through R_on, so they settle with R_on C / 2. A window
# t_x leaves 2 q / (C (exp(2 t_x / (R_on C)) - 1)) between them for a charge q = I/f.
proc dickson::v_window {N i f c r_on t_x} {
    set who dickson::v_window
    set N [count $who N $N]
    set i [non_negative $who i $i]
    set f [positive $who f $f]
    set c [positive $who c $c]
    set r_on [positive $who r_on $r_on]
    set t_x [positive $who t_x $t_x]
    return [expr {$N * 2.0 * $i / ($f * $c) / (exp(2.0 * $t_x / ($r_on * $c)) - 1.0)}]
}

# Compute the output under load
proc dickson::v_out {v_oc N i f c} {
    set who dickson::v_out
    set v_oc [positive $who v_oc $v_oc]
    set N [count $who N $N]
    set i [non_negative $who i $i]
    set f [positive $who f $f]
    set c [positive $who c $c]
    set droop [expr {$N * $i / ($f * $c)}]
    if {$droop > $v_oc} {
        return -code error "$who: load i = $i A exceeds the short-circuit current\
            [expr {$v_oc * $f * $c / $N}] A (output below 0 V)"
    }
    return [expr {$v_oc - $droop}]
}

# Compute the current at an output
proc dickson::i_at_v {v_oc v N f c} {
    set who dickson::i_at_v
    set v_oc [positive $who v_oc $v_oc]
    set v [non_negative $who v $v]
    set N [count $who N $N]
    set f [positive $who f $f]
    set c [positive $who c $c]
    if {$v > $v_oc} {
        return -code error "$who: output v = $v V is above v_oc = $v_oc V; no current there"
    }
    return [expr {($v_oc - $v) * $f * $c / $N}]
}

# Size the stage for a load
proc dickson::c_for_i {v_oc v N i f} {
    set who dickson::c_for_i
    set v_oc [positive $who v_oc $v_oc]
    set v [non_negative $who v $v]
    set N [count $who N $N]
    set i [positive $who i $i]
    set f [positive $who f $f]
    if {$v >= $v_oc} {
        return -code error "$who: output v = $v V is not below v_oc = $v_oc V; no capacitance\
            delivers current there"
    }
    return [expr {$N * $i / ($f * ($v_oc - $v))}]
}

# Compute the open-loop ripple
proc dickson::ripple_open_v {i f c_l} {
    set who dickson::ripple_open_v
    set i [non_negative $who i $i]
    set f [positive $who f $f]
    set c_l [positive $who c_l $c_l]
    return [expr {$i / ($f * $c_l)}]
}

# Compute the charge of one transfer
proc dickson::q_transfer_c {v_oc v_reg c N} {
    set who dickson::q_transfer_c
    set v_oc [positive $who v_oc $v_oc]
    set v_reg [positive $who v_reg $v_reg]
    set c [positive $who c $c]
    set N [count $who N $N]
    if {$v_reg >= $v_oc} {
        return -code error "$who: v_reg = $v_reg V is not below v_oc = $v_oc V; the pump never\
            reaches regulation"
    }
    return [expr {($v_oc - $v_reg) * $c / $N}]
}

# Sum the output capacitance
proc dickson::c_sum {who c_l c_out} {
    set c_l [non_negative $who c_l $c_l]
    set c_out [non_negative $who c_out $c_out]
    if {$c_l + $c_out <= 0} {
        return -code error "$who: c_l + c_out must be positive, not $c_l + $c_out"
    }
    return [expr {$c_l + $c_out}]
}

# Compute the ripple in regulation
# A burst of n_burst transfers dumps n_burst Q, and the load drains I for the loop delay t_delay
# before the next burst.
proc dickson::ripple_reg_v {n_burst v_oc v_reg c N c_l c_out i t_delay} {
    set who dickson::ripple_reg_v
    set n_burst [count $who n_burst $n_burst]
    set q [q_transfer_c $v_oc $v_reg $c $N]
    set c_total [c_sum $who $c_l $c_out]
    set i [non_negative $who i $i]
    set t_delay [non_negative $who t_delay $t_delay]
    return [expr {($n_burst * $q + $i * $t_delay) / $c_total}]
}

# Size the output capacitance for a ripple
proc dickson::c_total_for_ripple {n_burst v_oc v_reg c N i t_delay dv} {
    set who dickson::c_total_for_ripple
    set n_burst [count $who n_burst $n_burst]
    set q [q_transfer_c $v_oc $v_reg $c $N]
    set i [non_negative $who i $i]
    set t_delay [non_negative $who t_delay $t_delay]
    set dv [positive $who dv $dv]
    return [expr {($n_burst * $q + $i * $t_delay) / $dv}]
}

# Count the transfers of a burst
# A burst is 2 transfers, because the comparator decides on the edge after a transfer and acts on
# the next rising edge at the earliest. It is 1 when a decision in one phase gates the other phase
# of the same cycle.
proc dickson::n_burst_from_pipeline {decision_gates_same_cycle} {
    if {![string is boolean -strict $decision_gates_same_cycle]} {
        return -code error "dickson::n_burst_from_pipeline: decision_gates_same_cycle\
            '$decision_gates_same_cycle' is not a boolean"
    }
    return [expr {$decision_gates_same_cycle ? 1 : 2}]
}

# Compute the efficiency ceiling
# An ideal pump draws N + 1 times its output current from VDD (Dickson, IEEE JSSC 1976). The
# result is a ratio, not a percentage.
proc dickson::eff_ceiling {v_out N vdd} {
    set who dickson::eff_ceiling
    set v_out [positive $who v_out $v_out]
    set N [count $who N $N]
    set vdd [positive $who vdd $vdd]
    set v_max [expr {($N + 1) * $vdd}]
    # Allow 1e-12 for binary rounding, because 6 * 1.2 is 7.199999999999999.
    if {$v_out > $v_max * (1 + 1e-12)} {
        return -code error "$who: v_out = $v_out V is above (N + 1) * vdd = $v_max V"
    }
    return [expr {$v_out / $v_max}]
}

# Compute the divider loss
# R_total is R1 + R2, which stay connected at all times.
proc dickson::p_divider_w {v_out r_total} {
    set who dickson::p_divider_w
    set v_out [non_negative $who v_out $v_out]
    set r_total [positive $who r_total $r_total]
    return [expr {$v_out * $v_out / $r_total}]
}

# Compute the comparator loss
proc dickson::p_comparator_w {e_decision f_decision} {
    set who dickson::p_comparator_w
    set e_decision [positive $who e_decision $e_decision]
    set f_decision [positive $who f_decision $f_decision]
    return [expr {$e_decision * $f_decision}]
}

# Compute the clock-driver loss
# C_drive counts the drivers alone, because the charge of the pump capacitors is already in the
# ideal (N + 1) I.
proc dickson::p_clock_w {c_drive vdd f} {
    set who dickson::p_clock_w
    set c_drive [positive $who c_drive $c_drive]
    set vdd [positive $who vdd $vdd]
    set f [positive $who f $f]
    return [expr {$c_drive * $vdd * $vdd * $f}]
}

# Compute the bottom-plate loss
proc dickson::p_bottom_plate_w {N c_bp vdd f} {
    set who dickson::p_bottom_plate_w
    set N [count $who N $N]
    set c_bp [positive $who c_bp $c_bp]
    set vdd [positive $who vdd $vdd]
    set f [positive $who f $f]
    return [expr {$N * $c_bp * $vdd * $vdd * $f}]
}

# Compute the efficiency with losses
proc dickson::efficiency {v_out i N vdd losses} {
    set who dickson::efficiency
    set v_out [positive $who v_out $v_out]
    set i [positive $who i $i]
    set ceiling [eff_ceiling $v_out $N $vdd]
    set p_out [expr {$v_out * $i}]
    set p_in [expr {$p_out / $ceiling}]
    set k 0
    foreach p $losses {
        set p_in [expr {$p_in + [non_negative $who "loss $k" $p]}]
        incr k
    }
    return [expr {$p_out / $p_in}]
}

# Check the soft-start steps
# Only the last count may be inf, which holds the clock at its last frequency.
proc dickson::steps {who f_list n_cycles_list} {
    if {[llength $f_list] == 0} {
        return -code error "$who: f_list is empty"
    }
    if {[llength $f_list] != [llength $n_cycles_list]} {
        return -code error "$who: f_list has [llength $f_list] entries but n_cycles_list has\
            [llength $n_cycles_list]"
    }
    set last [expr {[llength $f_list] - 1}]
    set steps {}
    foreach f $f_list n $n_cycles_list {
        set f [positive $who "f_list entry" $f]
        if {[string equal -nocase [string trim $n] inf]} {
            if {[llength $steps] != $last} {
                return -code error "$who: only the last entry of n_cycles_list may be inf"
            }
            set n Inf
        } else {
            set n [count $who "n_cycles_list entry" $n]
        }
        lappend steps [list $f $n]
    }
    return $steps
}

# Charge the output through the steps
# Each step charges C_total from V_oc through the output resistance N / (f C). The inputs are
# checked by the caller.
proc dickson::run_steps {v_oc v0 v_stop N c c_total steps} {
    set t 0.0
    set v $v0
    set trace {}
    foreach step $steps {
        lassign $step f n
        set tau [expr {$N * $c_total / ($f * $c)}]
        if {$v_stop ne ""} {
            set t_hit [expr {$tau * log(($v_oc - $v) / ($v_oc - $v_stop))}]
            if {$n eq "Inf" || $t_hit <= $n / $f} {
                lappend trace [list [expr {$t + $t_hit}] $v_stop]
                return [list 1 $trace]
            }
        }
        if {$n eq "Inf"} {
            lappend trace [list Inf $v_oc]
            return [list 0 $trace]
        }
        set duration [expr {$n / $f}]
        set v [expr {$v_oc - ($v_oc - $v) * exp(-$duration / $tau)}]
        set t [expr {$t + $duration}]
        lappend trace [list $t $v]
    }
    return [list 0 $trace]
}

# Check the settling inputs
proc dickson::settle_inputs {who v_oc v0 v_target N c c_total f_list n_cycles_list} {
    set v_oc [positive $who v_oc $v_oc]
    set v0 [non_negative $who v0 $v0]
    set v_target [positive $who v_target $v_target]
    set N [count $who N $N]
    set c [positive $who c $c]
    set c_total [positive $who c_total $c_total]
    set steps [steps $who $f_list $n_cycles_list]
    if {$v_target >= $v_oc} {
        return -code error "$who: v_target = $v_target V is not below v_oc = $v_oc V; the output\
            never reaches it"
    }
    if {$v0 >= $v_target} {
        return -code error "$who: v0 = $v0 V is not below v_target = $v_target V"
    }
    return [list $v_oc $v0 $v_target $N $c $c_total $steps]
}

# Compute the settling time
proc dickson::settle_s {v_oc v0 v_target N c c_total f_list n_cycles_list} {
    set who dickson::settle_s
    lassign [settle_inputs $who $v_oc $v0 $v_target $N $c $c_total $f_list $n_cycles_list] \
        v_oc v0 v_target N c c_total steps
    lassign [run_steps $v_oc $v0 $v_target $N $c $c_total $steps] reached trace
    if {!$reached} {
        lassign [lindex $trace end] t_end v_end
        return -code error "$who: the steps end at $t_end s with the output at $v_end V, below\
            v_target = $v_target V"
    }
    return [lindex $trace end 0]
}

# Trace the settling by step
proc dickson::settle_trace {v_oc v0 v_target N c c_total f_list n_cycles_list} {
    set who dickson::settle_trace
    lassign [settle_inputs $who $v_oc $v0 $v_target $N $c $c_total $f_list $n_cycles_list] \
        v_oc v0 v_target N c c_total steps
    return [lindex [run_steps $v_oc $v0 $v_target $N $c $c_total $steps] 1]
}

# Compute the average pump current
# This is the average over a cycle and not the edge current.
proc dickson::surge_a {v_oc v N f c} {
    set who dickson::surge_a
    set v_oc [positive $who v_oc $v_oc]
    set v [non_negative $who v $v]
    set N [count $who N $N]
    set f [positive $who f $f]
    set c [positive $who c $c]
    if {$v > $v_oc} {
        return -code error "$who: output v = $v V is above v_oc = $v_oc V; no current there"
    }
    return [expr {($v_oc - $v) * $f * $c / $N}]
}

# Compute the ideal supply current
# Every stage clock and the input carry I_out (Dickson, IEEE JSSC 1976).
proc dickson::supply_current_a {i_out N} {
    set who dickson::supply_current_a
    set i_out [non_negative $who i_out $i_out]
    set N [count $who N $N]
    return [expr {($N + 1) * $i_out}]
}

# Compute the surge of each step
# The peak is taken at the start of the step, where the output is lowest. The output follows
# run_steps without regulation, so a step that starts after regulation is reached really starts
# lower (near V_reg) and its surge is underestimated here.
proc dickson::surge_steps {v_oc v0 N c c_total f_list n_cycles_list} {
    set who dickson::surge_steps
    set v_oc [positive $who v_oc $v_oc]
    set v0 [non_negative $who v0 $v0]
    set N [count $who N $N]
    set c [positive $who c $c]
    set c_total [positive $who c_total $c_total]
    set steps [steps $who $f_list $n_cycles_list]
    if {$v0 >= $v_oc} {
        return -code error "$who: v0 = $v0 V is not below v_oc = $v_oc V; the pump draws nothing"
    }
    set trace [lindex [run_steps $v_oc $v0 "" $N $c $c_total $steps] 1]
    set v_start $v0
    set peaks {}
    foreach step $steps end $trace {
        set f [lindex $step 0]
        set i_out [expr {($v_oc - $v_start) * $f * $c / $N}]
        lappend peaks [list $f [expr {($N + 1) * $i_out}]]
        set v_start [lindex $end 1]
    }
    return $peaks
}
