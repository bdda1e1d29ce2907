# Stage and chain sizing

namespace eval stages {
    # Take the common helpers (choice, each, columns and the others) from size
    namespace path ::size

    # Set the most capacitor units a stage
    # The layout generator draws one or two units side by side.
    variable units_max 2
}

# Choose the devices (step 1)

# Choose the transfer switch
# Each candidate is taken at its worst R*W over the corners, and the least wins. The switch in
# the design file must agree, because the schematics are drawn for it.
proc stages::choose_switch {ctx} {
    set l [length_choice $ctx hv_l_um]
    set v_sub [dict get $ctx v_min]
    set cands {}
    dict for {device polarity} [dict get $ctx parts switch] {
        set body [expr {$polarity > 0 ? "deep n-well, selected p-well" : "own n-well"}]
        lappend cands [list $device $body 0.0]
    }
    dict for {device polarity} [dict get $ctx parts switch] {
        if {$polarity > 0} { lappend cands [list $device substrate $v_sub] }
    }
    set rows [list [corner_header $ctx candidate body "VSB (V)"]]
    set best ""
    foreach cand $cands {
        lassign $cand device body vsb
        set values [each $ctx corner {
            devices::ron [table $ctx $corner switch_ron] $device $l $vsb [lindex [gate_drive $ctx $corner] 1]
        }]
        set worst [corners::worst max $values]
        lappend rows [list [short $device] $body [format %.1f $vsb] {*}[cells $values %.0f $worst]]
        if {$best eq "" || [lindex $worst 1] < [lindex $best 3 1]} {
            set best [list $device $body $vsb $worst]
        }
    }
    lassign $best device body vsb worst
    set want [dict get $ctx design choice switch]
    if {$device ne $want || $vsb != 0} {
        return -code error "size: the tables choose $device ($body, worst R*W\
            [format %.0f [lindex $worst 1]] Ohm um), but [dict get $ctx design file]'s switch is\
            $want in its own well, for which the schematics are drawn"
    }
    set first [lindex [dict get $ctx corners] 0]
    lassign [gate_drive $ctx $first] exact vgs
    set lines [list "  transfer switch: R*W (Ohm um) at L $l um, VGS $vgs V (2 alpha VDD =\
        [format %.2f $exact] V on the table's grid); worst: the greatest" {*}[columns $rows] \
        "    chosen: $device, $body (the least worst R*W), as [dict get $ctx design file]'s switch"]
    return [dict create device $device vgs $vgs worst $worst lines $lines]
}

# Find the gate drive of MS
# The auxiliary pair ties the gate to NEXT, two clock swings above PREV, so the drive is
# 2 alpha VDD. The nearest VGS of the switch table is used with it.
proc stages::gate_drive {ctx corner} {
    set v [expr {2.0 * [estimate $ctx alpha] * [at $ctx $corner vdd]}]
    set grid [dict get [table $ctx $corner switch_ron] vgs]
    set best [lindex $grid 0]
    foreach g $grid {
        if {abs($g - $v) < abs($best - $v)} { set best $g }
    }
    set step [expr {abs([lindex $grid 1] - [lindex $grid 0])}]
    if {abs($best - $v) > $step / 2.0 + 1e-9} {
        return -code error "size: MS's gate drive 2 alpha VDD = $v V at $corner is outside the\
            switch table's VGS [lindex $grid 0] to [lindex $grid end] V"
    }
    return [list $v $best]
}

# Tabulate the native diode drops
proc stages::choose_native {ctx} {
    set device [dict get $ctx parts native]
    set want [dict get $ctx design choice diode]
    if {$device ne $want} {
        return -code error "size: the tables hold the native $device, but [dict get $ctx design file]'s\
            diode is $want"
    }
    set l [length_choice $ctx native_l_um]
    set j [choice $ctx native_j_max_a_per_um]
    set rows [list [corner_header $ctx "VSB (V)"]]
    foreach vsb [list 0.0 [dict get $ctx v_min]] {
        set values [each $ctx corner {
            devices::native_drop [table $ctx $corner native_drop] $l $vsb $j
        }]
        lappend rows [list [format %.1f $vsb] {*}[cells $values %.3f [corners::worst max $values]]]
    }
    set lines [list "  stage diodes (MD): $device, L $l um: drop (V) at [format %g $j] A/um;\
        worst: the greatest" {*}[columns $rows]]
    return [dict create device $device lines $lines]
}

# Size the stage capacitance (step 3)

# List the needs over one MIM unit
proc stages::over_unit {c_reach c_heavy c_unit} {
    set over {}
    if {$c_reach > $c_unit} { lappend over reach }
    if {$c_heavy > $c_unit} { lappend over heavy }
    return $over
}

# Pick the stage capacitance
# A need above one MIM unit takes the whole unit, and stages::units then counts the units. The
# second value tells whether both needs fit in one unit.
proc stages::pick_capacitance {c_reach c_heavy c_unit} {
    # Take a whole unit where one unit is not enough, and leave the count to stages::units
    if {[llength [over_unit $c_reach $c_heavy $c_unit]]} {
        return [list $c_unit 0]
    }
    return [list [expr {max($c_reach, $c_heavy)}] 1]
}

# Name the needs that one unit cannot hold
# The reach and the 45 uA rows can each exceed the unit alone, so the first line names the one
# over it, or both, and the second gives the need that fits.
proc stages::over_unit_lines {w_reach w_heavy cap} {
    set side [dict get $cap side_max]
    set unit "one $side x $side um unit gives [format %.3f [expr {1e12 * [dict get $cap c_unit]}]] pF\
        at [dict get $cap least_corner]"
    set reach "[format %.3f [expr {1e12 * [lindex $w_reach 1]}]] pF at [lindex $w_reach 0]"
    set heavy "[format %.3f [expr {1e12 * [lindex $w_heavy 1]}]] pF at [lindex $w_heavy 0]"
    set rows "45 uA rows (load45_min, load45_max)"
    switch -- [over_unit [lindex $w_reach 1] [lindex $w_heavy 1] [dict get $cap c_unit]] {
        reach {
            return [list "  the binding reach cannot be met with one unit a stage: it needs $reach, $unit" \
                "  unit $side x $side um (the 45 uA rows need $heavy)"]
        }
        heavy {
            return [list "  $rows cannot be met with one unit a stage: they need $heavy, $unit" \
                "  unit $side x $side um (the reach needs $reach)"]
        }
        "reach heavy" {
            return [list "  the binding reach and the $rows cannot be met with one unit a stage: they\
                need $reach and $heavy, $unit" "  unit $side x $side um"]
        }
    }
    return {}
}

# Estimate the charge a stage returns
proc stages::q_rev {ctx corner ms} {
    set table [table $ctx $corner switch_ron]
    set device [dict get $ctx design choice switch]
    set rev [predict::reverse_charge $table $device [string map {nfet pfet} $device] $ms \
        [estimate $ctx alpha] [at $ctx $corner vdd] [at $ctx $corner fclk] \
        [choice $ctx clock_edge_fraction] [choice $ctx clock_gap_fraction] \
        [estimate $ctx gate_cap_f_per_um2]]
    return [dict get $rev q_rev]
}

# Compute V_oc at a supply
proc stages::v_oc {ctx corner out vdd} {
    set drops [expr {[dict get $out drop $corner] + [dict get $out v_last $corner]}]
    return [dickson::v_oc [dict get $ctx n_caps] $vdd [estimate $ctx alpha] $drops]
}

# Size the stage capacitor
proc stages::capacitance {ctx out cap} {
    set n [dict get $ctx n_caps]
    set margin [choice $ctx reach_margin_v]
    set v_min [dict get $ctx v_min]
    set i_heavy [dict get $ctx i_heavy]
    set v_oc [each $ctx corner { v_oc $ctx $corner $out [at $ctx $corner vdd] }]

    # Count the returned charge as load
    # MS, MN and MP are sized from the tables alone, so the charge that each of the N switched
    # stages returns is known before C. The transfer window is left out, as it is under 1 mV.
    set ms [dict get [switches $ctx [choose_switch $ctx]] sizes]
    set q_rev [each $ctx corner { q_rev $ctx $corner $ms }]
    set i_back [each $ctx corner {
        expr {[dict get $ctx stages] * [at $ctx $corner fclk] * [dict get $q_rev $corner] / $n}
    }]
    set reach [dict create]
    foreach corner [dict get $ctx corners] {
        set v [expr {[v_trip $ctx $corner] + $margin}]
        if {[dict get $v_oc $corner] <= $v} {
            return -code error "size: at $corner the pump cannot reach V_trip + margin =\
                [format %.3f $v] V: V_oc is [format %.3f [dict get $v_oc $corner]] V"
        }
        dict set reach $corner [dickson::c_for_i [dict get $v_oc $corner] $v $n \
            [expr {[at $ctx $corner iload] + [dict get $i_back $corner]}] [at $ctx $corner fclk]]
    }
    set heavy [each $ctx corner {
        # Give Inf where a stretch row is out of reach
        if {[dict get $v_oc $corner] <= $v_min} {
            expr {Inf}
        } else {
            dickson::c_for_i [dict get $v_oc $corner] $v_min $n \
                [expr {$i_heavy + [dict get $i_back $corner]}] [at $ctx $corner fclk]
        }
    }]
    set w_reach [corners::worst max $reach]
    set w_heavy [corners::worst max $heavy]
    lassign [pick_capacitance [lindex $w_reach 1] [lindex $w_heavy 1] [dict get $cap c_unit]] c fits
    set side_max [dict get $cap side_max]
    if {$fits} {
        set side [grid_up [capacitors::square_side $c [dict get $cap least]] [dict get $ctx grid]]
    } else {
        set side $side_max
    }
    set c_at [each $ctx corner { capacitors::mim_c [dict get $cap mims $corner] $side $side }]
    set v_rev [each $ctx corner {
        dickson::v_rev [dict get $ctx stages] [dict get $q_rev $corner] [dict get $c_at $corner]
    }]
    set vo_load [each $ctx corner {
        expr {[dickson::v_out [dict get $v_oc $corner] $n [at $ctx $corner iload] [at $ctx $corner fclk] \
            [dict get $c_at $corner]] - [dict get $v_rev $corner]}
    }]
    set vo_heavy [each $ctx corner {
        set droop [dickson::droop_v $n $i_heavy [at $ctx $corner fclk] [dict get $c_at $corner]]
        expr {[dict get $v_oc $corner] - $droop - [dict get $v_rev $corner]}
    }]
    set rows [list [corner_header $ctx figure] \
        [figure_row "V_oc (V)" $v_oc %.3f min] \
        [figure_row "q_rev (fC)" $q_rev %.1f max 1e15] \
        [list "C for reach (pF)" {*}[cells [scaled $reach 1e12] %.3f [scaled $w_reach 1e12]]] \
        [list "C for 45 uA (pF)" {*}[cells [scaled $heavy 1e12] %.3f [scaled $w_heavy 1e12]]] \
        [figure_row "C of one unit (pF)" $c_at %.3f min 1e12] \
        [figure_row "V_out at iload, one unit (V)" $vo_load %.3f min] \
        [figure_row "V_out at 45 uA, one unit (V)" $vo_heavy %.3f min]]
    set lines [list "3 stage capacitance: $n pumping capacitors, V_oc = VDD + $n alpha VDD - V_d6 - V_last,\
        V_out = V_oc - ($n I + [dict get $ctx stages] f q_rev) / (f C)" \
        "  (a) binding reach: V_out(iload) >= V_trip + [format %g $margin] V; (b) load45_*:\
        V_out([format %g [expr {1e6 * $i_heavy}]] uA) >= [format %g $v_min] V" {*}[columns $rows]]
    if {$fits} {
        set by [expr {[lindex $w_heavy 1] > [lindex $w_reach 1] ?
            "45 uA at [lindex $w_heavy 0]" : "reach at [lindex $w_reach 0]"}]
        lappend lines "  C = [format %.3f [expr {1e12 * $c}]] pF ($by): side $side um at\
            [dict get $cap least_corner]'s density"
    } else {
        lappend lines {*}[over_unit_lines $w_reach $w_heavy $cap]
    }
    return [dict create side $side c $c c_at $c_at v_oc $v_oc q_rev $q_rev v_rev $v_rev \
        reach $reach heavy $heavy \
        w_reach $w_reach w_heavy $w_heavy fits $fits vo_load $vo_load vo_heavy $vo_heavy \
        lines $lines]
}

# Pick the stage's unit count
# SLACKS holds the worst slack against the reach target for 1, 2, ... units. The fewest units with
# no negative slack are taken, and then at least MIN.
proc stages::pick_units {slacks min} {
    set fewest 0
    set k 0
    foreach slack $slacks {
        incr k
        if {$slack >= 0} {
            set fewest $k
            break
        }
    }
    if {!$fewest} {
        return -code error "size: even [llength $slacks] capacitor units a stage miss the reach\
            target (worst slack [format %.3f [lindex $slacks end]] V)"
    }
    if {$min > $fewest} {
        return [list $min cap_units_min $fewest]
    }
    return [list $fewest reach $fewest]
}

# Choose the capacitor units a stage (step 3, continued)
proc stages::units {ctx stage cap} {
    variable units_max
    set n [dict get $ctx n_caps]
    set file [dict get $ctx design file]
    set margin [choice $ctx unit_reach_margin_v]
    if {![dict exists $ctx design choice cap_units_min]} {
        return -code error "size: $file has no choice cap_units_min"
    }
    set min [dict get $ctx design choice cap_units_min]
    if {![string is integer -strict $min] || $min < 1 || $min > $units_max} {
        return -code error "size: $file: choice cap_units_min '$min' is no unit count from 1 to\
            $units_max"
    }
    set side [dict get $stage side]
    set unit [each $ctx corner { capacitors::mim_c [dict get $cap mims $corner] $side $side }]
    set target [each $ctx corner { expr {[v_trip $ctx $corner] + $margin} }]
    set rows [list [corner_header $ctx figure] \
        [list "V_trip + [format %g $margin] V (V)" {*}[plain $target %.3f]]]
    set slacks {}
    set outputs [dict create]
    for {set k 1} {$k <= $units_max} {incr k} {
        set v [each $ctx corner {
            set c [expr {$k * [dict get $unit $corner]}]
            expr {[dickson::v_out [dict get $stage v_oc $corner] $n [at $ctx $corner iload] \
                [at $ctx $corner fclk] $c] \
                - [dickson::v_rev [dict get $ctx stages] [dict get $stage q_rev $corner] $c]}
        }]
        dict set outputs $k $v
        set slack [each $ctx corner { expr {[dict get $v $corner] - [dict get $target $corner]} }]
        lappend slacks [lindex [corners::worst min $slack] 1]
        lappend rows [figure_row "V_out at iload, $k unit[expr {$k > 1 ? "s" : ""}] (V)" $v %.3f min]
    }
    lassign [pick_units $slacks $min] units rule fewest
    set c_at [scaled $unit $units]
    set v_rev [each $ctx corner {
        dickson::v_rev [dict get $ctx stages] [dict get $stage q_rev $corner] [dict get $c_at $corner]
    }]
    set vo_heavy [each $ctx corner {
        set c [dict get $c_at $corner]
        set droop [dickson::droop_v $n [dict get $ctx i_heavy] [at $ctx $corner fclk] $c]
        expr {[dict get $stage v_oc $corner] - $droop \
            - [dickson::v_rev [dict get $ctx stages] [dict get $stage q_rev $corner] $c]}
    }]
    set heavy_met [expr {[lindex [corners::worst min $vo_heavy] 1] >= [dict get $ctx v_min]}]
    set lines [list "  units a stage: the fewest, 1 to $units_max, whose V_out at iload reaches\
        V_trip + [format %g $margin] V (unit_reach_margin_v) at every corner, and at least\
        cap_units_min $min" {*}[columns $rows]]
    if {$rule eq "reach"} {
        lappend lines "  cap_units $units, decided by the reach target ($fewest unit[expr {$fewest > 1 ? "s" : ""}]\
            reach it; cap_units_min $min)"
    } else {
        lappend lines "  cap_units $units, decided by cap_units_min $min ($file; the reach target\
            alone takes $fewest)"
    }
    return [dict create units $units rule $rule fewest $fewest slacks $slacks outputs $outputs \
        c_at $c_at v_rev $v_rev vo_load [dict get $outputs $units] vo_heavy $vo_heavy heavy_met $heavy_met \
        lines $lines]
}

# Check the supply step of the line row
proc stages::line_step {ctx out stage} {
    set n [dict get $ctx n_caps]
    set step [choice $ctx line_step_v]
    set v_oc [each $ctx corner { v_oc $ctx $corner $out [expr {[at $ctx $corner vdd] - $step}] }]
    set v_out [each $ctx corner {
        expr {[dickson::v_out [dict get $v_oc $corner] $n [at $ctx $corner iload] [at $ctx $corner fclk] \
            [dict get $stage c_at $corner]] - [dict get $stage v_rev $corner]}
    }]
    set short {}
    foreach corner [dict get $ctx corners] {
        if {[dict get $v_out $corner] < [v_trip $ctx $corner]} { lappend short $corner }
    }
    set rows [list [corner_header $ctx figure] \
        [figure_row "V_oc (V)" $v_oc %.3f min] \
        [figure_row "V_out at iload (V)" $v_out %.3f min] \
        [list "V_trip (V)" {*}[plain [each $ctx corner {v_trip $ctx $corner}] %.3f]]]
    set verdict [expr {[llength $short] ?
        "does not reach regulation at [join $short {, }] (V_out at iload below V_trip)" :
        "reaches regulation at every corner"}]
    set lines [list "  line step: VDD - [format %g $step] V (row line: \"[dict get $ctx line_about]\")" \
        {*}[columns $rows] "  the pump $verdict"]
    return [dict create v_oc $v_oc v_out $v_out short $short lines $lines]
}

# Size MS, its auxiliary pair and start-up diode (step 5)
# MS carries about twice the average current at the end of its transfer, because the sink keeps
# drawing while MS recharges NODE. Its drop is therefore bounded as 2 I R_on.
proc stages::switches {ctx dev} {
    set grid [dict get $ctx grid]
    set l [length_choice $ctx hv_l_um]
    set l_md [length_choice $ctx native_l_um]
    set i [dict get $ctx i_drop]
    set frac [choice $ctx drop_fraction]
    set r_max [expr {$frac * [dict get $ctx drop_max] / (2.0 * $i)}]
    set device [dict get $dev device]
    set rw [each $ctx corner {
        devices::ron [table $ctx $corner switch_ron] $device $l 0.0 [lindex [gate_drive $ctx $corner] 1]
    }]
    set worst [corners::worst max $rw]
    set w [expr {[lindex $worst 1] / $r_max}]
    set finger [choice $ctx ms_finger_max_um]
    set nf [expr {$w > $finger ? int(ceil($w / $finger)) : 1}]
    set fw [grid_up [expr {$w / $nf}] $grid]
    set ms_w [grid_text $ctx [expr {$nf * $fw}]]
    set sizes [dict create ms_w $ms_w ms_l $l ms_nf $nf]
    foreach {key ratio} {mn mn_ratio mp mp_ratio md md_ratio} {
        dict set sizes ${key}_w [grid_up [expr {[choice $ctx $ratio] * $ms_w}] $grid]
        dict set sizes ${key}_l [if {$key eq "md"} { set l_md } else { set l }]
    }
    dict set sizes sel_w [length_choice $ctx selector_w_um]
    dict set sizes sel_l $l
    set drop [each $ctx corner { expr {2.0 * $i * [dict get $rw $corner] / $ms_w} }]
    set rows [list [corner_header $ctx figure] \
        [figure_row "R*W (Ohm um)" $rw %.0f max] \
        [figure_row "2 I R_on at $ms_w um (mV)" $drop %.1f max 1e3]]
    set ratio [lmap k {mn_ratio mp_ratio md_ratio} { format %g [choice $ctx $k] }]
    set lines [list "5 switches: MS [short $device], L $l um, VSB 0, VGS [dict get $dev vgs] V" \
        "  R_on <= [format %g $frac] x [format %g [expr {1e3 * [dict get $ctx drop_max]}]] mV /\
        (2 x [format %g [expr {1e6 * $i}]] uA) = [format %.1f $r_max] Ohm (row stage_drop)" \
        {*}[columns $rows] \
        "  MS W = [format %.0f [lindex $worst 1]] / [format %.1f $r_max] = [format %.4f $w] um\
        -> $ms_w um, nf $nf (fingers at most [format %g $finger] um)" \
        "  MN [dict get $sizes mn_w]/$l (x[lindex $ratio 0]), MP [dict get $sizes mp_w]/$l\
        (x[lindex $ratio 1]), MD [dict get $sizes md_w]/$l_md (x[lindex $ratio 2]) um" \
        "  well selectors MWA to MWD [dict get $sizes sel_w]/$l um (selector_w_um)"]
    return [dict create sizes $sizes r_max $r_max w $w rw $rw worst $worst drop $drop lines $lines]
}
