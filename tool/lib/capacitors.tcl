# Capacitor sizing

namespace eval capacitors {
    # Take the common helpers (choice, each, columns and the others) from size
    namespace path ::size
}

# Compute the MIM capacitance
proc capacitors::mim_c {mim w l} {
    return [expr {[dict get $mim ca_f_per_um2] * $w * $l + [dict get $mim cp_f_per_um] * 2.0 * ($w + $l)}]
}

# Solve ca s^2 + 4 cp s = C for the side
proc capacitors::square_side {c mim} {
    set ca [dict get $mim ca_f_per_um2]
    set cp [dict get $mim cp_f_per_um]
    return [expr {(-2.0 * $cp + sqrt(4.0 * $cp * $cp + $ca * $c)) / $ca}]
}

# Tabulate the MIM densities
# The corner of least area density sets the unit capacitance for every conversion from C to size.
proc capacitors::choose {ctx} {
    set device [dict get $ctx parts mim]
    set want [dict get $ctx design choice capacitor]
    if {$device ne $want} {
        return -code error "size: the tables hold $device, but [dict get $ctx design file]'s\
            capacitor is $want"
    }
    set side [length_choice $ctx cap_unit_max_um]
    set mims [each $ctx corner { devices::mim [table $ctx $corner mim] }]
    set ca [each $ctx corner { dict get $mims $corner ca_f_per_um2 }]
    set worst [corners::worst min $ca]
    set least [dict get $mims [lindex $worst 0]]
    set cp [each $ctx corner { dict get $mims $corner cp_f_per_um }]
    set unit [each $ctx corner { mim_c [dict get $mims $corner] $side $side }]
    set rows [list [corner_header $ctx figure] \
        [list "ca (fF/um2)" {*}[cells [scaled $ca 1e15] %.4f [scaled $worst 1e15]]] \
        [list "cp (fF/um)" {*}[plain [scaled $cp 1e15] %.4f] \
            "[lindex $worst 0] [format %.4f [expr {1e15 * [dict get $least cp_f_per_um]}]]"] \
        [list "$side x $side um (pF)" {*}[plain [scaled $unit 1e12] %.3f] \
            "[lindex $worst 0] [format %.3f [expr {1e12 * [dict get $unit [lindex $worst 0]]}]]"]]
    set lines [list "  capacitor: $device; worst: the least density" {*}[columns $rows]]
    return [dict create device $device mims $mims least_corner [lindex $worst 0] least $least \
        side_max $side c_unit [dict get $unit [lindex $worst 0]] lines $lines]
}

# Size C_out for the ripple (step 4)
# C_out is made of whole units of the largest MIM, taken at the least density.
proc capacitors::c_out {ctx out stage cap} {
    set n [dict get $ctx n_caps]
    set d [dict get $ctx design estimate]
    if {![dict exists $d decision_gates_same_cycle]} {
        return -code error "size: [dict get $ctx design file] has no estimate decision_gates_same_cycle"
    }
    set n_burst [dickson::n_burst_from_pipeline [dict get $d decision_gates_same_cycle]]
    set periods [estimate $ctx loop_delay_periods]
    set dv [expr {[choice $ctx ripple_fraction] * [dict get $ctx ripple_max]}]
    set total [each $ctx corner {
        dickson::c_total_for_ripple $n_burst [dict get $stage v_oc $corner] [v_trip $ctx $corner] \
            [dict get $stage c_at $corner] $n [at $ctx $corner iload] \
            [expr {$periods / [at $ctx $corner fclk]}] $dv
    }]
    set c_out [each $ctx corner { expr {[dict get $total $corner] - [at $ctx $corner cload]} }]
    set worst [corners::worst max $c_out]
    set unit [dict get $cap c_unit]
    set units [expr {max(0, int(ceil([lindex $worst 1] / $unit - 1e-9)))}]
    set side [dict get $cap side_max]
    set ripple [each $ctx corner {
        set c_units [expr {$units * [mim_c [dict get $cap mims $corner] $side $side]}]
        dickson::ripple_reg_v $n_burst [dict get $stage v_oc $corner] [v_trip $ctx $corner] \
            [dict get $stage c_at $corner] $n [at $ctx $corner cload] $c_units \
            [at $ctx $corner iload] [expr {$periods / [at $ctx $corner fclk]}]
    }]
    set rows [list [corner_header $ctx figure] \
        [figure_row "C_L + C_out (pF)" $total %.2f max 1e12] \
        [figure_row "C_out (pF)" $c_out %.2f max 1e12] \
        [figure_row "ripple with $units units (mV)" $ripple %.1f max 1e3]]
    set lines [list "4 output capacitor: ripple [format %g [expr {$dv * 1e3}]] mV\
        ([format %g [choice $ctx ripple_fraction]] x the ripple row's\
        [format %g [expr {1e3 * [dict get $ctx ripple_max]}]]), n_burst $n_burst (phase plan),\
        t_delay [format %g $periods] periods" {*}[columns $rows] \
        "  C_out = [format %.2f [expr {1e12 * [lindex $worst 1]}]] pF at [lindex $worst 0]\
        -> $units units of $side x $side um ([format %.3f [expr {1e12 * $unit}]] pF each at\
        [dict get $cap least_corner])"]
    return [dict create units $units side $side total $total c_out $c_out worst $worst \
        ripple $ripple lines $lines]
}
