# dickson: the pump equations of an N-stage Dickson charge pump (architecture 1 and 4): no-load
# output, droop, load current, ripple open loop and in pulse-skipping regulation, efficiency and
# losses, settling and surge through the soft start. SI units throughout: V, A, F, Hz, s, W,
# Ohm, and C (coulomb) for charge; each proc's name or comment gives its unit.
# References: architecture 1 (the hand estimate and the phase plan), design-review DR-02, DR-03,
# DR-11; J. F. Dickson, "On-chip high-voltage generation in MNOS integrated circuits using an
# improved voltage multiplier technique", IEEE JSSC 11(3), 1976 ("Dickson 1976" below).
namespace eval dickson {}

# ---- input checks: each returns the value as a decimal double (or integer), or fails naming
# the proc (WHO) and the input (NAME). Decimal only, so that Tcl 8.6 does not read "010" as
# octal 8, and NaN or Inf never reach a formula.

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

proc dickson::positive {who name value} {
    set x [number $who $name $value]
    if {$x <= 0} {
        return -code error "$who: $name must be positive, not $value"
    }
    return $x
}

proc dickson::non_negative {who name value} {
    set x [number $who $name $value]
    if {$x < 0} {
        return -code error "$who: $name must not be negative, not $value"
    }
    return $x
}

# A count (stages, transfers, cycles): a positive whole number.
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

# ---- no-load output and droop

# Capacitor ratio (no unit): alpha = C / (C + C_par), C_par the top-plate parasitic that shares
# each clock swing with the stage capacitor (Dickson 1976; architecture 1). C_par may be 0.
proc dickson::alpha {c c_par} {
    set who dickson::alpha
    set c [positive $who c $c]
    set c_par [non_negative $who c_par $c_par]
    return [expr {$c / ($c + $c_par)}]
}

# Open-circuit output in V: V_oc = VDD + N * alpha * VDD - V_last (architecture 1). The Wu-Chang
# stages' switches lose no threshold per stage; the output stage has no following node to drive
# its switch, so it alone drops V_last (DR-03; an input now, from the device tables later).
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

# Droop under load in V: N * I / (f * C), the pump's output resistance N / (f * C) times the
# load (architecture 1; Dickson 1976 has C + C_par below, so C alone predicts more droop).
proc dickson::droop_v {N i f c} {
    set who dickson::droop_v
    set N [count $who N $N]
    set i [non_negative $who i $i]
    set f [positive $who f $f]
    set c [positive $who c $c]
    return [expr {$N * $i / ($f * $c)}]
}

# Forward drop across a transfer switch at the end of its transfer window, in V: the load keeps
# drawing I through the switch, I * R_on, and the recharge of the stage capacitor, which began
# one cycle's charge I/(f C) short, decays with R_on C over the window t_x:
# V = I R_on + I/(f C) exp(-t_x / (R_on C)). (The stage bench, benches/stage.spice.)
proc dickson::switch_drop_v {i r_on c f t_x} {
    set who dickson::switch_drop_v
    set i [non_negative $who i $i]
    set r_on [positive $who r_on $r_on]
    set c [positive $who c $c]
    set f [positive $who f $f]
    set t_x [positive $who t_x $t_x]
    return [expr {$i * $r_on + $i / ($f * $c) * exp(-$t_x / ($r_on * $c))}]
}

# Output under load in V: V_out = V_oc - N * I / (f * C) (architecture 1). A load beyond the
# short-circuit current V_oc * f * C / N would put the output below 0 V: an error, not a clamp.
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

# Load current in A deliverable at output V: (V_oc - V) * f * C / N, the inverse of v_out. An
# output above V_oc can deliver no current: an error. V = V_oc gives 0 A.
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

# Stage capacitance in F for load current I at output V: C = N * I / (f * (V_oc - V)), the
# inverse of v_out. At V >= V_oc no capacitance is enough: an error.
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

# ---- ripple

# Open-loop ripple in V into the load: I / (f * C_L), the load's charge over one period.
proc dickson::ripple_open_v {i f c_l} {
    set who dickson::ripple_open_v
    set i [non_negative $who i $i]
    set f [positive $who f $f]
    set c_l [positive $who c_l $c_l]
    return [expr {$i / ($f * $c_l)}]
}

# Charge in C (coulomb) that one transfer dumps into the output at regulation:
# Q = (V_oc - V_reg) * C / N, the charge behind the output resistance N / (f * C) over one
# period (DR-02: 1.4 V * 1.5 pF / 5 = 0.42 pC). V_reg must be below V_oc, or the pump never
# reaches it.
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

# The total capacitance C_L + C_out in F on the output; either part may be 0, not both.
proc dickson::c_sum {who c_l c_out} {
    set c_l [non_negative $who c_l $c_l]
    set c_out [non_negative $who c_out $c_out]
    if {$c_l + $c_out <= 0} {
        return -code error "$who: c_l + c_out must be positive, not $c_l + $c_out"
    }
    return [expr {$c_l + $c_out}]
}

# Ripple in V in pulse-skipping regulation (architecture 1, DR-02): a burst of n_burst transfers
# dumps n_burst * Q, and the load drains I for the loop's response time t_delay (the phase
# plan's pipeline, e.g. two periods) before the next burst:
#   dV = (n_burst * (V_oc - V_reg) * C / N + I * t_delay) / (C_L + C_out)
proc dickson::ripple_reg_v {n_burst v_oc v_reg c N c_l c_out i t_delay} {
    set who dickson::ripple_reg_v
    set n_burst [count $who n_burst $n_burst]
    set q [q_transfer_c $v_oc $v_reg $c $N]
    set c_total [c_sum $who $c_l $c_out]
    set i [non_negative $who i $i]
    set t_delay [non_negative $who t_delay $t_delay]
    return [expr {($n_burst * $q + $i * $t_delay) / $c_total}]
}

# Total capacitance C_L + C_out in F for a ripple dV in regulation, the inverse of ripple_reg_v:
#   C_total = (n_burst * (V_oc - V_reg) * C / N + I * t_delay) / dV
# (architecture 1: (0.84 pC + 0.2 pC) / 50 mV = 20.8 pF, "about 21 pF").
proc dickson::c_total_for_ripple {n_burst v_oc v_reg c N i t_delay dv} {
    set who dickson::c_total_for_ripple
    set n_burst [count $who n_burst $n_burst]
    set q [q_transfer_c $v_oc $v_reg $c $N]
    set i [non_negative $who i $i]
    set t_delay [non_negative $who t_delay $t_delay]
    set dv [positive $who dv $dv]
    return [expr {($n_burst * $q + $i * $t_delay) / $dv}]
}

# Transfers per burst (a count) from the phase plan (architecture 1): the comparator decides on
# the edge after a transfer and its decision acts on the next rising edge at the earliest, so a
# burst is 2 transfers, unless a decision taken in one phase gates the other phase of the same
# cycle (then 1).
proc dickson::n_burst_from_pipeline {decision_gates_same_cycle} {
    if {![string is boolean -strict $decision_gates_same_cycle]} {
        return -code error "dickson::n_burst_from_pipeline: decision_gates_same_cycle\
            '$decision_gates_same_cycle' is not a boolean"
    }
    return [expr {$decision_gates_same_cycle ? 1 : 2}]
}

# ---- efficiency and losses

# Efficiency ceiling (a ratio, not %): V_out / ((N + 1) * VDD). An ideal pump draws (N + 1)
# times its output current from VDD (Dickson 1976; architecture 1: 5.3 / 7.2 = 73.6 %). An
# output above (N + 1) * VDD is beyond any N-stage pump: an error.
proc dickson::eff_ceiling {v_out N vdd} {
    set who dickson::eff_ceiling
    set v_out [positive $who v_out $v_out]
    set N [count $who N $N]
    set vdd [positive $who vdd $vdd]
    set v_max [expr {($N + 1) * $vdd}]
    # 1e-12 only absorbs rounding: 6 * 1.2 is 7.199999999999999 in binary.
    if {$v_out > $v_max * (1 + 1e-12)} {
        return -code error "$who: v_out = $v_out V is above (N + 1) * vdd = $v_max V"
    }
    return [expr {$v_out / $v_max}]
}

# Divider loss in W: V_out^2 / R_total (R1 + R2, always connected: architecture 1, DR-01).
proc dickson::p_divider_w {v_out r_total} {
    set who dickson::p_divider_w
    set v_out [non_negative $who v_out $v_out]
    set r_total [positive $who r_total $r_total]
    return [expr {$v_out * $v_out / $r_total}]
}

# Comparator loss in W: energy per decision in J times decisions per second (DR-11: 16.5 uW at
# 100 MHz in the review probe).
proc dickson::p_comparator_w {e_decision f_decision} {
    set who dickson::p_comparator_w
    set e_decision [positive $who e_decision $e_decision]
    set f_decision [positive $who f_decision $f_decision]
    return [expr {$e_decision * $f_decision}]
}

# Clock-driver loss in W: C_drive * VDD^2 * f, the drivers' own switched capacitance (the pump
# capacitors' charge is already in the ideal (N + 1) * I).
proc dickson::p_clock_w {c_drive vdd f} {
    set who dickson::p_clock_w
    set c_drive [positive $who c_drive $c_drive]
    set vdd [positive $who vdd $vdd]
    set f [positive $who f $f]
    return [expr {$c_drive * $vdd * $vdd * $f}]
}

# Bottom-plate loss in W: N * C_bp * VDD^2 * f; every stage capacitor's bottom-plate parasitic
# is charged to VDD and dumped to ground each cycle.
proc dickson::p_bottom_plate_w {N c_bp vdd f} {
    set who dickson::p_bottom_plate_w
    set N [count $who N $N]
    set c_bp [positive $who c_bp $c_bp]
    set vdd [positive $who vdd $vdd]
    set f [positive $who f $f]
    return [expr {$N * $c_bp * $vdd * $vdd * $f}]
}

# Efficiency (a ratio, not %): P_out / (P_out / ceiling + sum of LOSSES), P_out = V_out * I,
# LOSSES a list of powers in W (the p_*_w procs), possibly empty. P_out / ceiling is the ideal
# input (N + 1) * I * VDD (DR-11: 55 uW out, 72 uW ideal in, + 4 + 16.5 uW: 59.5 %).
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

# ---- settling and surge through the soft start

# The soft start's steps, checked: a list of {f n} pairs (Hz, cycles); only the last count may
# be "inf" (the clock then stays at its last frequency).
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

# The output through the steps (Dickson's output resistance N / (f * C) charging C_total, from a
# source V_oc): within a step at f, tau = N * C_total / (f * C) and
#   v(t) = V_oc - (V_oc - v_start) * exp(-t / tau).
# Stops in the step where v reaches V_STOP ("" never stops), that step ending at {t V_STOP}:
#   t = tau * ln((V_oc - v_start) / (V_oc - V_STOP)).
# Returns {reached trace}, trace a list of {t_end v_end} in s and V; an "inf" step that runs to
# its end ends at {Inf V_oc}. Inputs are checked by the caller.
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

# Checks for the settling procs; returns the checked inputs as a list.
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

# Settling time in s from v0 to v_target through the soft start's steps (f_list in Hz,
# n_cycles_list in cycles, the last may be "inf"); see run_steps for the model (architecture 1:
# from 1.2 V to 5.0 V at 100 MHz in under 1 us). An error if the steps end first.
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

# The settling trace: {t_end v_end} in s and V for each step up to the one in which the output
# reaches v_target, which ends at {t_settle v_target} (regulation takes over from there). If the
# steps end first, every step is listed and the last ends below v_target.
proc dickson::settle_trace {v_oc v0 v_target N c c_total f_list n_cycles_list} {
    set who dickson::settle_trace
    lassign [settle_inputs $who $v_oc $v0 $v_target $N $c $c_total $f_list $n_cycles_list] \
        v_oc v0 v_target N c c_total steps
    return [lindex [run_steps $v_oc $v0 $v_target $N $c $c_total $steps] 1]
}

# Load-side pump current in A at output V and clock f: (V_oc - V) * f * C / N, the average over
# a cycle, not the edge current (the same model as i_at_v, at the soft start's clock).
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

# Supply current in A of an ideal pump: (N + 1) * I_out (Dickson 1976: each stage's clock and
# the input each carry I_out).
proc dickson::supply_current_a {i_out N} {
    set who dickson::supply_current_a
    set i_out [non_negative $who i_out $i_out]
    set N [count $who N $N]
    return [expr {($N + 1) * $i_out}]
}

# Peak supply current at the start of each soft-start step, where the output is lowest and the
# clock has just stepped up: a list of {f i_supply_peak} in Hz and A. The output follows
# run_steps with no regulation: a step that starts after the output has reached regulation
# starts near V_reg instead, lower, so its surge is underestimated here.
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
