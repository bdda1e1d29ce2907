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

# Get the MIM's rating across a unit
proc capacitors::rating {ctx device} {
    if {[catch {ratings::range [ratings::of_kit [dict get $ctx design kit]] $device v} range]} {
        return -code error "size: the output capacitor's plate needs the kit's rating of $device\
            across a unit: $range"
    }
    return [lindex $range 1]
}

# Find the least supply the design must see
# A line step lowers the corner's supply by line_step_v, so the least is the least corner's VDD
# less the step.
proc capacitors::least_vdd {ctx} {
    set vdd [each $ctx corner { at $ctx $corner vdd }]
    lassign [corners::worst min $vdd] corner v
    return [list $corner $v [expr {$v - [choice $ctx line_step_v]}]]
}

# List the plate candidates of C_out
# Bottom plates on VDD (vdd) keep the units' count, and each unit sees VPP over the least supply.
# Series pairs from VPP to VSS (pair) see half of VPP each, but take four units for one unit's
# capacitance.
proc capacitors::candidates {v_max vdd_least units side} {
    set area [expr {$side * $side}]
    return [list \
        [dict create plate vdd v_unit [expr {$v_max - $vdd_least}] units $units \
            area [expr {$units * $area}]] \
        [dict create plate pair v_unit [expr {$v_max / 2.0}] units [expr {4 * $units}] \
            area [expr {4 * $units * $area}]]]
}

# Pick the candidate of least area within the rating
# On equal areas the first candidate is kept.
proc capacitors::pick_plate {candidates rating} {
    set pick {}
    foreach c $candidates {
        if {[dict get $c v_unit] > $rating} {
            continue
        }
        if {$pick eq "" || [dict get $c area] < [dict get $pick area]} {
            set pick $c
        }
    }
    if {$pick eq ""} {
        set seen [lmap c $candidates { format "%s %.3f V" [dict get $c plate] [dict get $c v_unit] }]
        return -code error "size: no plate of C_out keeps a unit within its [format %g $rating] V\
            ([join $seen {, }] across a unit)"
    }
    return $pick
}

# Compute how much of a supply step reaches VPP through C_out
proc capacitors::coupling {c_out c_load c_own} {
    return [expr {$c_out / ($c_out + $c_load + $c_own)}]
}

# Choose the bottom plate of C_out (step 4, continued)
proc capacitors::plate {ctx cout cap} {
    set device [dict get $cap device]
    set rating [rating $ctx $device]
    set v_max [dict get $ctx v_max]
    lassign [least_vdd $ctx] vdd_corner vdd_low vdd_least
    set step [choice $ctx line_step_v]
    set units [dict get $cout units]
    set side [dict get $cout side]
    set c_own [estimate $ctx c_vpp_own_f]

    # Couple the line step through the units at each corner's density
    set coupling [each $ctx corner {
        coupling [expr {$units * [mim_c [dict get $cap mims $corner] $side $side]}] \
            [at $ctx $corner cload] $c_own
    }]
    set worst [corners::worst max $coupling]

    set candidates [candidates $v_max $vdd_least $units $side]
    set pick [pick_plate $candidates $rating]
    set rows [list [list plate "worst across a unit (V)" "margin (V)" units "area (um2)" \
        "coupling ([format %g $step] V step)"]]
    foreach c $candidates {
        set v [dict get $c v_unit]
        set shown [expr {[dict get $c plate] eq "vdd" ?
            [format "%.3f (%.0f mV)" [lindex $worst 1] [expr {1e3 * $step * [lindex $worst 1]}]] : "none"}]
        lappend rows [list [dict get $c plate] [format %.3f $v] [format %+.3f [expr {$rating - $v}]] \
            [dict get $c units] [format %.0f [dict get $c area]] $shown]
    }
    set lines [list "  plate: C_out against the [format %g $rating] V of [short $device] across a unit\
        (tool/kits/sky130.tcl), VPP up to [format %g $v_max] V (row vout_max)" \
        "  vdd: bottom plates on VDD, least VDD [format %.3f $vdd_least] V ($vdd_corner's\
        [format %g $vdd_low] V less line_step_v [format %g $step] V); a step couples C_out / (C_out + C_L +\
        [format %g [expr {1e15 * $c_own}]] fF of the pump's own), worst at [lindex $worst 0]" \
        "  pair: series pairs from VPP to VSS, four units for one; the middle net must be held at half\
        of VPP ([format %.3f [expr {$v_max / 2.0}]] V at vout_max), or the units' leakage and mismatch\
        move it" {*}[columns $rows] \
        "  chosen: [dict get $pick plate], the least area within the rating\
        ([dict get $pick units] units, [format %.0f [dict get $pick area]] um2)"]
    return [dict create plate [dict get $pick plate] units [dict get $pick units] \
        v_unit [dict get $pick v_unit] rating $rating candidates $candidates coupling $coupling \
        worst_coupling $worst vdd_least $vdd_least lines $lines]
}
