# Device ratings
namespace eval ratings {
    variable quantities {vds vgs vbs v}
    variable fet_quantities {vds vgs vbs}
    variable sources {lower higher}

    # Name the devices in bench parameters
    variable short {
        sky130_fd_pr__cap_mim_m3_1      mim
        sky130_fd_pr__nfet_05v0_nvt     nvt
        sky130_fd_pr__nfet_g5v0d10v5    hvn
        sky130_fd_pr__pfet_g5v0d10v5    hvp
        sky130_fd_pr__nfet_01v8_lvt     lvn
        sky130_fd_pr__pfet_01v8_lvt     lvp
        sky130_fd_pr__res_xhigh_po_0p35 xhp
    }

    # Raise every predicted node level by this guard before it is held against a rating, because
    # the open-circuit ladder takes the estimated alpha and leaves out the ringing of the clock
    # edges.
    variable guard_v 0.1
}

# Read the ratings of a kit
proc ratings::of_kit {kit} {
    variable quantities
    variable fet_quantities
    variable sources
    set name [expr {[dict exists $kit name] ? [dict get $kit name] : "?"}]
    if {![dict exists $kit ratings]} {
        return -code error "ratings: the kit $name lists no device ratings"
    }
    set table [dict get $kit ratings]
    if {[catch {dict size $table}]} {
        return -code error "ratings: the kit $name's ratings are no dict of device {quantity {min max}}"
    }
    dict for {device ranges} $table {
        if {[catch {dict size $ranges}]} {
            return -code error "ratings: $device's ratings are no dict of quantity {min max}"
        }

        # Check the source rule of a FET
        set fet 0
        foreach quantity $fet_quantities {
            if {[dict exists $ranges $quantity]} { set fet 1 }
        }
        if {[dict exists $ranges source]} {
            set rule [dict get $ranges source]
            if {$rule ni $sources} {
                return -code error "ratings: $device's source '$rule' is none of [join $sources {, }]"
            }
            if {!$fet} {
                return -code error "ratings: $device has a source but rates none of\
                    [join $fet_quantities {, }]"
            }
            set ranges [dict remove $ranges source]
        } elseif {$fet} {
            return -code error "ratings: $device rates [join $fet_quantities {, }] but names no\
                source (lower or higher of its two terminals)"
        }

        dict for {quantity range} $ranges {
            if {$quantity ni $quantities} {
                return -code error "ratings: $device rates '$quantity', which is none of\
                    [join $quantities {, }]"
            }
            if {[catch {llength $range} n] || $n != 2} {
                return -code error "ratings: $device's $quantity range '$range' is no {min max}"
            }
            lassign $range low high
            set low [dickson::number ratings "$device's $quantity min" $low]
            set high [dickson::number ratings "$device's $quantity max" $high]
            if {$low >= $high} {
                return -code error "ratings: $device's $quantity range runs from $low to $high V"
            }
        }
    }
    return $table
}

# Look up a range
proc ratings::range {table device quantity} {
    if {![dict exists $table $device]} {
        return -code error "ratings: no rating of $quantity for $device (the kit rates no such device)"
    }
    if {$quantity eq "source" || ![dict exists $table $device $quantity]} {
        return -code error "ratings: no rating of $quantity for $device (it rates\
            [join [dict keys [dict remove [dict get $table $device] source]] {, }])"
    }
    return [dict get $table $device $quantity]
}

# Look up which terminal of a FET is its source
# The result is lower or higher: the lower of its two channel terminals for an NMOS, the higher
# for a PMOS, as the kit gives it beside the ratings.
proc ratings::source {table device} {
    if {![dict exists $table $device]} {
        return -code error "ratings: no source rule for $device (the kit rates no such device)"
    }
    if {![dict exists $table $device source]} {
        return -code error "ratings: no source rule for $device (it is no FET of the kit)"
    }
    return [dict get $table $device source]
}

# Pick the source's level of two terminals by the rule
proc ratings::source_level {rule a b} {
    switch -- $rule {
        lower { return [expr {min($a, $b)}] }
        higher { return [expr {max($a, $b)}] }
        default { return -code error "ratings: source '$rule' is none of lower, higher" }
    }
}

# Compute the margin of a voltage to its range
# The margin is positive inside and negative outside. A v rating bounds the magnitude across a
# two-terminal device, so only its maximum counts, and MAGNITUDE judges any quantity that way,
# against the edge of greater magnitude (5.5 V for the native's VDS, 11.0 V for the HV PMOS's).
proc ratings::margin {table device quantity v {magnitude 0}} {
    lassign [range $table $device $quantity] low high
    set x [dickson::number ratings "$quantity of $device" $v]
    if {$quantity eq "v" || $magnitude} {
        return [expr {max(abs($low), abs($high)) - abs($x)}]
    }
    return [expr {min($x - $low, $high - $x)}]
}

# Take the least margin of several voltages
# The result is {voltage margin}. On a tie the first voltage is kept.
proc ratings::worst {table device quantity voltages {magnitude 0}} {
    if {![llength $voltages]} {
        return -code error "ratings: no voltages of $quantity for $device to judge"
    }
    set pick {}
    foreach v $voltages {
        set m [margin $table $device $quantity $v $magnitude]
        if {$pick eq "" || $m < [lindex $pick 1]} {
            set pick [list $v $m]
        }
    }
    return $pick
}

# Write the ratings as ngspice parameters
proc ratings::params_text {table} {
    variable short
    set lines {}
    dict for {device ranges} $table {
        if {![dict exists $short $device]} {
            return -code error "ratings: $device has no short name for the bench parameters"
        }
        set words {}
        dict for {quantity range} [dict remove $ranges source] {
            lassign $range low high
            set stem r_[dict get $short $device]_$quantity
            lappend words ${stem}_min=$low ${stem}_max=$high
        }
        lappend lines ".param [join $words]"
    }
    return [join $lines \n]\n
}

# Format a rating's range
proc ratings::range_text {table device quantity} {
    lassign [range $table $device $quantity] low high
    if {$quantity eq "v"} {
        return "$high V across"
    }
    return "$low to $high V"
}

# Compute the open-circuit node levels
# Node k is high at VDD + k alpha VDD and low one alpha VDD under that. Only the output stage's
# node loses a drop (V_d6), and the output sits V_last under its high level. Node 0 is the
# supply. The result is node -> {low high}, with node out for the output.
proc ratings::node_levels {stages vdd alpha v_d6 v_last guard} {
    set n [expr {$stages + 1}]
    set levels [dict create 0 [list $vdd $vdd]]
    for {set k 1} {$k <= $n} {incr k} {
        set high [dickson::v_oc $k $vdd $alpha [expr {$k == $n ? $v_d6 : 0}]]
        dict set levels $k [list [expr {$high - $alpha * $vdd + $guard}] [expr {$high + $guard}]]
    }
    set out [expr {[dickson::v_oc $n $vdd $alpha [expr {$v_d6 + $v_last}]] + $guard}]
    dict set levels out [list $out $out]
    return $levels
}

# List the voltages across a stage capacitor
# The bottom plate is at 0 V while the node is low and at VDD while it is high.
proc ratings::cap_stress {levels node vdd share} {
    lassign [dict get $levels $node] low high
    return [dict create v [list [expr {$share * $low}] [expr {$share * ($high - $vdd)}]]]
}

# List the voltages of a diode-connected device
# The gate is at FROM, the channel runs from FROM to TO, and the two swing in opposite phases. The
# source is the terminal that the kit's rule names (SOURCE lower or higher), in either phase, so
# VBS is the body against that terminal and VDS the magnitude between the two, judged against its
# maximum alone. The body is at VSS, FROM or TO. VGS is the forward drop while the device
# conducts and 0 while it blocks, with the gate at its source, so it is not listed.
proc ratings::diode_stress {levels from to body source} {
    set vds {}
    set vbs {}
    foreach {i j} {1 0 0 1} {
        set a [lindex [dict get $levels $from] $i]
        set b [lindex [dict get $levels $to] $j]
        switch -- $body {
            vss { set well 0.0 }
            from { set well $a }
            to { set well $b }
            default { return -code error "ratings: body '$body' is none of vss, from, to" }
        }
        lappend vds [expr {abs($a - $b)}]
        lappend vbs [expr {$well - [source_level $source $a $b]}]
    }
    return [dict create vds $vds vbs $vbs]
}

# Judge a device over the corners
# STRESS is corner -> quantity -> voltages, and MAGNITUDES lists the quantities judged by their
# magnitude. The result is {margin quantity voltage corner} of the least margin, the first on a
# tie.
proc ratings::judge {table device stress {magnitudes {}}} {
    set pick {}
    dict for {corner quantities} $stress {
        dict for {quantity voltages} $quantities {
            lassign [worst $table $device $quantity $voltages [expr {$quantity in $magnitudes}]] v m
            if {$pick eq "" || $m < [lindex $pick 0]} {
                set pick [list $m $quantity $v $corner]
            }
        }
    }
    return $pick
}

# Describe a judgement
proc ratings::verdict_text {table device pick} {
    lassign $pick m quantity v corner
    set where [expr {$m >= 0 ? "within" : "outside"}]
    set name [expr {$quantity eq "v" ? "" : "[string toupper $quantity] "}]
    return "$name[format %.3f $v] V $where [range_text $table $device $quantity] at $corner"
}

# Choose a stage capacitor
proc ratings::choose_cap {table device levels_at at node} {
    set stress [dict create]
    set halves [dict create]
    dict for {corner levels} $levels_at {
        set vdd [dict get $at $corner vdd]
        dict set stress $corner [cap_stress $levels $node $vdd 1.0]
        dict set halves $corner [cap_stress $levels $node $vdd 0.5]
    }
    set one [judge $table $device $stress]
    if {[lindex $one 0] >= 0} {
        return [dict create part single margin [lindex $one 0] \
            text "one [short $device], [verdict_text $table $device $one]"]
    }
    set pair [judge $table $device $halves]
    set part [expr {[lindex $pair 0] >= 0 ? "series_pair" : "none"}]
    set text [expr {$part eq "none" ? "no capacitor within its rating" : "series pair of [short $device]"}]
    return [dict create part $part margin [lindex $pair 0] \
        text "$text (one unit: [verdict_text $table $device $one]; each of a pair:\
        [verdict_text $table $device $pair], the middle node held at half)"]
}

# Choose a diode
# The native in the substrate is kept while it is within its ratings. Past them the diode is an
# isolated device in a deep n-well whose p-well is tied to TO, the node that it charges.
proc ratings::choose_diode {table native isolated levels_at from to} {
    set stress [dict create]
    set well [dict create]
    set native_source [source $table $native]
    set isolated_source [source $table $isolated]
    dict for {corner levels} $levels_at {
        dict set stress $corner [diode_stress $levels $from $to vss $native_source]
        dict set well $corner [diode_stress $levels $from $to to $isolated_source]
    }
    set first [judge $table $native $stress vds]
    set native_text "native [short $native], [verdict_text $table $native $first]"
    if {[lindex $first 0] >= 0} {
        return [dict create part native margin [lindex $first 0] text $native_text]
    }
    set second [judge $table $isolated $well vds]
    set well_text "deep n-well [short $isolated], p-well at the node it charges,\
        [verdict_text $table $isolated $second]"
    if {[lindex $second 0] >= 0} {
        return [dict create part deep_nwell margin [lindex $second 0] text "$well_text ($native_text)"]
    }
    return [dict create part none margin [lindex $second 0] \
        text "no diode within its ratings ($native_text; $well_text)"]
}

# Shorten a device name
proc ratings::short {device} {
    return [string map {sky130_fd_pr__ {}} $device]
}

# Choose the parts of every stage
# PARTS names the capacitor, native and isolated devices. AT is corner -> {vdd alpha v_d6 v_last}.
# Stages 1 to STAGES have MD from the node before, and the output stage has MD6 and MO.
proc ratings::stage_parts {table parts stages at guard} {
    set guard [dickson::non_negative ratings guard $guard]
    if {![dict size $at]} {
        return -code error "ratings: no corners to take the node levels from"
    }
    set levels_at [dict create]
    dict for {corner c} $at {
        foreach key {vdd alpha v_d6 v_last} {
            if {![dict exists $c $key]} {
                return -code error "ratings: corner $corner has no $key"
            }
        }
        dict set levels_at $corner [node_levels $stages [dict get $c vdd] [dict get $c alpha] \
            [dict get $c v_d6] [dict get $c v_last] $guard]
    }
    set capacitor [dict get $parts capacitor]
    set native [dict get $parts native]
    set isolated [dict get $parts isolated]
    set n [expr {$stages + 1}]
    set result [dict create]
    set lines [list "parts by stage: open-circuit node levels plus a [format %.2f $guard] V guard,\
        the least margin over the corners"]
    set outside {}
    for {set k 1} {$k <= $n} {incr k} {
        set name [expr {$k < $n ? "stage$k" : "output"}]
        set highs [dict create]
        dict for {corner levels} $levels_at { dict set highs $corner [lindex [dict get $levels $k] 1] }
        set top [corners::worst max $highs]
        lassign [dict get $levels_at [lindex $top 0] $k] low high
        set cap [choose_cap $table $capacitor $levels_at $at $k]
        set entry [dict create node $k low [format %.3f $low] high [format %.3f $high] \
            corner [lindex $top 0] capacitor [dict get $cap part] \
            capacitor_margin [format %.3f [dict get $cap margin]]]
        set words [list "C [dict get $cap text]"]
        set picks [list [dict get $cap part]]

        # Choose MD, and MD6 and MO in the output stage
        set diodes [list md [expr {$k < $n ? "MD" : "MD$k"}] [expr {$k - 1}] $k]
        if {$k == $n} { lappend diodes mo MO $k out }
        foreach {role label from to} $diodes {
            set d [choose_diode $table $native $isolated $levels_at $from $to]
            dict set entry $role [dict get $d part]
            dict set entry ${role}_margin [format %.3f [dict get $d margin]]
            lappend words "$label [dict get $d text]"
            lappend picks [dict get $d part]
        }
        set ok [expr {"none" ni $picks}]
        dict set entry within $ok
        if {!$ok} { lappend outside [expr {$k < $n ? $k : "output"}] }
        dict set result $name $entry
        lappend lines "  [expr {$k < $n ? "stage $k" : "output stage"}], node $k\
            [format %.3f $low] to [format %.3f $high] V at [lindex $top 0]: [join $words {; }]"
    }
    lappend lines [expr {[llength $outside] ?
        "  stages with no part within its ratings: [join $outside {, }]" :
        "  every stage has parts within their ratings"}]
    return [dict create stages $result lines $lines]
}

# Choose the parts from the sizing
# The output stage's drops are the sizing's, V_d6 and V_last at each corner.
proc ratings::size_parts {ctx steps} {
    variable guard_v
    set design [dict get $ctx design]
    set table [of_kit [dict get $design kit]]
    set parts [dict create capacitor [dict get $design choice capacitor] \
        native [dict get $design choice diode] isolated [dict get $design choice switch]]
    set alpha [size::estimate $ctx alpha]
    set at [dict create]
    foreach corner [dict get $ctx corners] {
        dict set at $corner [dict create vdd [size::at $ctx $corner vdd] alpha $alpha \
            v_d6 [dict get $steps out drop $corner] v_last [dict get $steps out v_last $corner]]
    }
    return [stage_parts $table $parts [dict get $ctx stages] $at $guard_v]
}

# Format the stage parts for later steps
proc ratings::parts_text {choice header} {
    set lines {}
    foreach h $header { lappend lines "# $h" }
    dict for {name entry} [dict get $choice stages] {
        lappend lines "$name [list $entry]"
    }
    return [join $lines \n]\n
}
