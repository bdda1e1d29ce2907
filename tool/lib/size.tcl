# Pump sizing

# Load the stage's loss model
if {[namespace which -command predict::reverse_charge] eq ""} {
    source [file join [file dirname [file normalize [info script]]] predict.tcl]
}

namespace eval size {
    # List the parameter cells and keys
    # The layout generator reads the keys of pump_stage by these names.
    variable layout {
        pump_stage {cap_w cap_l cap_units ms_w ms_l ms_nf mn_w mn_l mp_w mp_l md_w md_l sel_w sel_l}
        pump_out   {cap_w cap_l md_w md_l mo_w mo_l}
        pump_core  {cout_units cout_w cout_l}
    }
    # List the whole-number keys
    # Every other key is a length in um.
    variable counts {ms_nf 1 cap_units 1 cout_units 0}
    # Set the most capacitor units a stage
    # The layout generator draws one or two units side by side.
    variable stage_units_max 2
    # Set the diode conduction share
    # Each output diode conducts on one phase of two, so its peak is the load over this share.
    variable conduction_share 0.5
    # List the tables read at each corner
    variable kinds {switch_ron native_drop mim}
}

# Read the design and the kit grid
proc size::design {root name kit} {
    set file [file join $root design $name.tcl]
    if {[catch {inputs::design $root $name $kit} d]} {
        return -code error "size: $d"
    }
    set override [dict get $d override]
    if {[catch {dict size $override}]} {
        return -code error "size: [spec::shown $file $root]: override is no dict of PARAM {value reason}"
    }
    return [dict create file [spec::shown $file $root] choice [dict get $d choice] \
        estimate [dict get $d estimate] override $override grid_um [dict get $d kit grid_um] \
        kit [dict get $d kit]]
}

# Gather what every step reads
proc size::context {spec tables design} {
    variable kinds
    if {![file isdirectory $tables]} {
        return -code error "size: no table folder $tables (make tables builds it)"
    }
    set at [dict create]
    foreach name [spec::corner_names $spec] {
        set c [spec::corner $spec $name]
        set t [dict create]
        foreach kind $kinds {
            dict set t $kind [devices::load $tables $name $kind]
        }
        dict set at $name [dict merge [dict get $c params] [dict create vdd [dict get $c vdd] tables $t]]
    }
    set stages [dict get $design choice stages]
    if {![string is integer -strict $stages] || $stages < 1} {
        return -code error "size: [dict get $design file]: choice stages '$stages' is no stage count"
    }
    set grid [dict get $design grid_um]
    if {![string is double -strict $grid] || !($grid > 0)} {
        return -code error "size: the kit's grid_um '$grid' is no positive number"
    }
    return [dict create corners [spec::corner_names $spec] at $at design $design \
        parts [devices::parts_of $spec] grid $grid decimals [decimals $grid] \
        n_caps [expr {$stages + 1}] stages $stages \
        v_min [bound $spec vout_min min] \
        ripple_max [bound $spec ripple max] \
        i_heavy [at_iload $spec load45_min] \
        drop_max [bound $spec stage_drop max] \
        i_drop [at_iload $spec stage_drop] \
        line_about [dict get [spec::row $spec line] about]]
}

# Get a row bound in SI units
proc size::bound {spec row which} {
    set r [spec::row $spec $row]
    if {![dict exists $r $which]} {
        return -code error "size: row $row has no $which"
    }
    set scale [dict create V 1.0 mV 1e-3]
    set unit [dict get $r unit]
    if {![dict exists $scale $unit]} {
        return -code error "size: row $row's unit '$unit' is none that size reads\
            ([join [dict keys $scale] {, }])"
    }
    return [expr {[dict get $r $which] * [dict get $scale $unit]}]
}

# Get the load of a row
proc size::at_iload {spec row} {
    set r [spec::row $spec $row]
    if {![dict exists $r at iload]} {
        return -code error "size: row $row has no at iload"
    }
    return [dict get $r at iload]
}

# Get a positive choice
proc size::choice {ctx key} {
    return [positive_of $ctx choice $key]
}

# Get a positive estimate
proc size::estimate {ctx key} {
    return [positive_of $ctx estimate $key]
}

# Get a positive design value
proc size::positive_of {ctx part key} {
    set d [dict get $ctx design]
    if {![dict exists $d $part $key]} {
        return -code error "size: [dict get $d file] has no $part $key"
    }
    set v [dict get $d $part $key]
    if {![string is double -strict $v] || !($v > 0)} {
        return -code error "size: [dict get $d file]: $part $key is '$v', not a positive number"
    }
    return $v
}

# Get a length choice on the grid
proc size::length_choice {ctx key} {
    set v [choice $ctx $key]
    if {![on_grid $v [dict get $ctx grid]]} {
        return -code error "size: [dict get $ctx design file]: choice $key $v um is off the kit's\
            [dict get $ctx grid] um grid"
    }
    return [grid_text $ctx $v]
}

# Get a corner condition
proc size::at {ctx corner key} {
    return [dict get $ctx at $corner $key]
}

# Get a corner table
proc size::table {ctx corner kind} {
    return [dict get $ctx at $corner tables $kind]
}

# Count the grid decimals
proc size::decimals {grid} {
    return [expr {max(0, int(ceil(-log10($grid) - 1e-9)))}]
}

# Round up to the grid
# Subtract 1e-6 of a grid step before the ceiling to absorb binary rounding (18.000000000000004
# must stay 18.000).
proc size::grid_up {v grid} {
    set n [expr {ceil($v / $grid - 1e-6)}]
    return [format %.*f [decimals $grid] [expr {$n * $grid}]]
}

# Test a length against the grid
proc size::on_grid {v grid} {
    set n [expr {$v / $grid}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

# Format a length on the grid
proc size::grid_text {ctx v} {
    return [format %.*f [dict get $ctx decimals] $v]
}

# Compute the MIM capacitance
proc size::mim_c {mim w l} {
    return [expr {[dict get $mim ca_f_per_um2] * $w * $l + [dict get $mim cp_f_per_um] * 2.0 * ($w + $l)}]
}

# Solve ca s^2 + 4 cp s = C for the side
proc size::square_side {c mim} {
    set ca [dict get $mim ca_f_per_um2]
    set cp [dict get $mim cp_f_per_um]
    return [expr {(-2.0 * $cp + sqrt(4.0 * $cp * $cp + $ca * $c)) / $ca}]
}

# Compute the trip point
proc size::v_trip {ctx corner} {
    return [expr {[at $ctx $corner vref] * [estimate $ctx divider_gain]}]
}

# Find the gate drive of MS
# The auxiliary pair ties the gate to NEXT, two clock swings above PREV, so the drive is
# 2 alpha VDD. The nearest VGS of the switch table is used with it.
proc size::gate_drive {ctx corner} {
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

# Evaluate a figure at every corner
# The script runs in the caller with the corner variable set.
proc size::each {ctx var script} {
    upvar 1 $var corner
    set values [dict create]
    foreach corner [dict get $ctx corners] {
        dict set values $corner [uplevel 1 $script]
    }
    return $values
}

# Format the values and the worst
proc size::cells {values fmt worst} {
    return [list {*}[plain $values $fmt] "[lindex $worst 0] [format $fmt [lindex $worst 1]]"]
}

# Build a report row
proc size::figure_row {label values fmt bound {scale 1}} {
    set v [scaled $values $scale]
    return [list $label {*}[cells $v $fmt [corners::worst $bound $v]]]
}

# Format the values alone
proc size::plain {values fmt} {
    set out {}
    dict for {corner v} $values { lappend out [format $fmt $v] }
    return $out
}

# Align the rows in columns
proc size::columns {rows {indent 4}} {
    set widths {}
    foreach row $rows {
        set i 0
        foreach cell $row {
            set w [string length $cell]
            if {$i >= [llength $widths]} {
                lappend widths $w
            } elseif {$w > [lindex $widths $i]} {
                lset widths $i $w
            }
            incr i
        }
    }
    set lines {}
    foreach row $rows {
        set line [string repeat " " $indent]
        set i 0
        foreach cell $row {
            append line [format "%-*s  " [lindex $widths $i] $cell]
            incr i
        }
        lappend lines [string trimright $line]
    }
    return $lines
}

# Build a corner table header
proc size::corner_header {ctx first args} {
    return [list $first {*}$args {*}[dict get $ctx corners] worst]
}

# Choose the devices (step 1)

# Choose the transfer switch
# Each candidate is taken at its worst R*W over the corners, and the least wins. The switch in
# the design file must agree, because the schematics are drawn for it.
proc size::choose_switch {ctx} {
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

# Tabulate the native diode drops
proc size::choose_native {ctx} {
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
    set lines [list "  diodes (MD, MD6, MO): $device, L $l um: drop (V) at [format %g $j] A/um;\
        worst: the greatest" {*}[columns $rows]]
    return [dict create device $device lines $lines]
}

# Tabulate the MIM densities
# The corner of least area density sets the unit capacitance for every conversion from C to size.
proc size::choose_capacitor {ctx} {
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

# Scale the values
proc size::scaled {values k} {
    set out [dict create]
    dict for {c v} $values { dict set out $c [expr {$v * $k}] }
    return $out
}

# Shorten a device name
proc size::short {device} {
    return [string map {sky130_fd_pr__ {}} $device]
}

# Size MO and MD6 (step 2)
# The drops are taken with the trip point as body bias, because the output and node 6 sit near
# VPP over the substrate. The current per width is the average load, as predict takes it.
proc size::output_stage {ctx} {
    variable conduction_share
    set l [length_choice $ctx native_l_um]
    set j_max [choice $ctx native_j_max_a_per_um]
    set i_heavy [dict get $ctx i_heavy]
    set w [grid_up [expr {$i_heavy / ($conduction_share * $j_max)}] [dict get $ctx grid]]
    set drop [each $ctx corner {
        devices::native_drop [table $ctx $corner native_drop] $l [v_trip $ctx $corner] \
            [expr {[at $ctx $corner iload] / $w}]
    }]
    set worst [corners::worst max $drop]
    set rows [list [corner_header $ctx figure] \
        [list "VSB = V_trip (V)" {*}[plain [each $ctx corner {v_trip $ctx $corner}] %.3f]] \
        [list "I/W at iload (uA/um)" {*}[plain [each $ctx corner {
            expr {1e6 * [at $ctx $corner iload] / $w}}] %.3f]] \
        [list "V_last = V_d6 (V)" {*}[cells $drop %.3f $worst]]]
    set lines [list "2 output stage: MO and MD6, each conducting on one phase of two" \
        "  W = I_heavy / ([format %g $conduction_share] j_max) = [format %g [expr {$i_heavy * 1e6}]] uA\
        / ([format %g $conduction_share] x [format %g $j_max] A/um) -> $w um (load45_min's iload),\
        L $l um" {*}[columns $rows] \
        "  worst: [lindex $worst 0], V_d6 + V_last = [format %.3f [expr {2 * [lindex $worst 1]}]] V"]
    return [dict create w $w l $l drop $drop worst $worst lines $lines]
}

# Size the stage capacitance (step 3)

# Pick the stage capacitance
# A need above one MIM unit takes the whole unit, and stage_units then counts the units. The
# second value tells whether both needs fit in one unit.
proc size::stage_c {c_reach c_heavy c_unit} {
    # Take a whole unit where one unit is not enough, and leave the count to stage_units
    if {$c_reach > $c_unit || $c_heavy > $c_unit} {
        return [list $c_unit 0]
    }
    return [list [expr {max($c_reach, $c_heavy)}] 1]
}

# Estimate the charge a stage returns
proc size::q_rev {ctx corner ms} {
    set table [table $ctx $corner switch_ron]
    set device [dict get $ctx design choice switch]
    set rev [predict::reverse_charge $table $device [string map {nfet pfet} $device] $ms \
        [estimate $ctx alpha] [at $ctx $corner vdd] [at $ctx $corner fclk] \
        [choice $ctx clock_edge_fraction] [choice $ctx clock_gap_fraction] \
        [estimate $ctx gate_cap_f_per_um2]]
    return [dict get $rev q_rev]
}

# Compute V_oc at a supply
proc size::v_oc {ctx corner out vdd} {
    set drop [dict get $out drop $corner]
    return [dickson::v_oc [dict get $ctx n_caps] $vdd [estimate $ctx alpha] [expr {2 * $drop}]]
}

# Size the stage capacitor
proc size::stage_cap {ctx out cap} {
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
    lassign [stage_c [lindex $w_reach 1] [lindex $w_heavy 1] [dict get $cap c_unit]] c heavy_met
    set side_max [dict get $cap side_max]
    if {$heavy_met} {
        set side [grid_up [square_side $c [dict get $cap least]] [dict get $ctx grid]]
    } else {
        set side $side_max
    }
    set c_at [each $ctx corner { mim_c [dict get $cap mims $corner] $side $side }]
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
    if {$heavy_met} {
        set by [expr {[lindex $w_heavy 1] > [lindex $w_reach 1] ?
            "45 uA at [lindex $w_heavy 0]" : "reach at [lindex $w_reach 0]"}]
        lappend lines "  C = [format %.3f [expr {1e12 * $c}]] pF ($by): side $side um at\
            [dict get $cap least_corner]'s density"
    } else {
        lappend lines "  45 uA rows (load45_min, load45_max) cannot be met with one unit a stage: they need\
            [format %.3f [expr {1e12 * [lindex $w_heavy 1]}]] pF at [lindex $w_heavy 0], one\
            $side_max x $side_max um unit gives [format %.3f [expr {1e12 * [dict get $cap c_unit]}]] pF at\
            [dict get $cap least_corner]" \
            "  unit $side x $side um (the reach needs\
            [format %.3f [expr {1e12 * [lindex $w_reach 1]}]] pF at [lindex $w_reach 0])"
    }
    return [dict create side $side c $c c_at $c_at v_oc $v_oc q_rev $q_rev v_rev $v_rev \
        reach $reach heavy $heavy \
        w_reach $w_reach w_heavy $w_heavy heavy_met $heavy_met vo_load $vo_load vo_heavy $vo_heavy \
        lines $lines]
}

# Pick the stage's unit count
# SLACKS holds the worst slack against the reach target for 1, 2, ... units. The fewest units with
# no negative slack are taken, and then at least MIN.
proc size::pick_units {slacks min} {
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
proc size::stage_units {ctx stage cap} {
    variable stage_units_max
    set n [dict get $ctx n_caps]
    set file [dict get $ctx design file]
    set margin [choice $ctx unit_reach_margin_v]
    if {![dict exists $ctx design choice cap_units_min]} {
        return -code error "size: $file has no choice cap_units_min"
    }
    set min [dict get $ctx design choice cap_units_min]
    if {![string is integer -strict $min] || $min < 1 || $min > $stage_units_max} {
        return -code error "size: $file: choice cap_units_min '$min' is no unit count from 1 to\
            $stage_units_max"
    }
    set side [dict get $stage side]
    set unit [each $ctx corner { mim_c [dict get $cap mims $corner] $side $side }]
    set target [each $ctx corner { expr {[v_trip $ctx $corner] + $margin} }]
    set rows [list [corner_header $ctx figure] \
        [list "V_trip + [format %g $margin] V (V)" {*}[plain $target %.3f]]]
    set slacks {}
    set outputs [dict create]
    for {set k 1} {$k <= $stage_units_max} {incr k} {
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
    set lines [list "  units a stage: the fewest, 1 to $stage_units_max, whose V_out at iload reaches\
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
proc size::line_step {ctx out stage} {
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

# Size C_out for the ripple (step 4)
# C_out is made of whole units of the largest MIM, taken at the least density.
proc size::output_cap {ctx out stage cap} {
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

# Size MS, its auxiliary pair and start-up diode (step 5)
# MS carries about twice the average current at the end of its transfer, because the sink keeps
# drawing while MS recharges NODE. Its drop is therefore bounded as 2 I R_on.
proc size::switches {ctx dev} {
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

# Apply the designer's overrides (step 6)
proc size::apply_overrides {sizes overrides grid} {
    variable layout
    variable counts
    if {[catch {dict size $overrides}]} {
        return -code error "size: overrides are no dict of PARAM {value reason}"
    }
    set applied {}
    dict for {param entry} $overrides {
        if {![regexp {^([a-z_0-9]+)\.([a-z_0-9]+)$} $param -> cell key] ||
            ![dict exists $layout $cell] || $key ni [dict get $layout $cell]} {
            return -code error "size: override $param: no such size (a size is cell.key of the\
                parameter file, e.g. pump_stage.ms_w)"
        }
        if {[catch {llength $entry} n] || $n != 2 || [string trim [lindex $entry 1]] eq ""} {
            return -code error "size: override $param: wants {value reason}, a reason that says why"
        }
        lassign $entry value reason
        if {[dict exists $counts $key]} {
            if {![string is integer -strict $value] || $value < [dict get $counts $key]} {
                return -code error "size: override $param: '$value' is no whole number from\
                    [dict get $counts $key]"
            }
        } elseif {![string is double -strict $value] || !($value > 0) || ![on_grid $value $grid]} {
            return -code error "size: override $param: '$value' is no positive length on the kit's\
                $grid um grid"
        } else {
            set value [format %.*f [decimals $grid] $value]
        }
        lappend applied [list $param [dict get $sizes $cell $key] $value $reason]
        dict set sizes $cell $key $value
    }
    # Check the stage's units against what the layout draws
    variable stage_units_max
    set units [dict get $sizes pump_stage cap_units]
    if {$units > $stage_units_max} {
        return -code error "size: pump_stage cap_units $units: the layout draws at most\
            $stage_units_max units a stage"
    }

    # Check the fingers against the grid
    set ms_w [dict get $sizes pump_stage ms_w]
    set nf [dict get $sizes pump_stage ms_nf]
    if {![on_grid [expr {$ms_w / $nf}] $grid]} {
        return -code error "size: overrides leave pump_stage ms_w $ms_w um in $nf fingers of\
            [expr {$ms_w / $nf}] um, off the kit's $grid um grid"
    }
    return [list $sizes $applied]
}

# Run every sizing step
proc size::run {spec tables design} {
    set ctx [context $spec $tables $design]
    set steps [dict create]
    dict set steps dev [choose_switch $ctx]
    dict set steps native [choose_native $ctx]
    dict set steps cap [choose_capacitor $ctx]
    dict set steps out [output_stage $ctx]
    dict set steps stage [stage_cap $ctx [dict get $steps out] [dict get $steps cap]]
    dict set steps units [stage_units $ctx [dict get $steps stage] [dict get $steps cap]]

    # Take the line step and C_out with the chosen units
    set chosen [dict merge [dict get $steps stage] [dict filter [dict get $steps units] key c_at v_rev]]
    dict set steps line [line_step $ctx [dict get $steps out] $chosen]
    dict set steps cout [output_cap $ctx [dict get $steps out] $chosen [dict get $steps cap]]
    dict set steps ms [switches $ctx [dict get $steps dev]]

    # Collect the sizes
    set side [dict get $steps stage side]
    set out [dict get $steps out]
    set ms [dict get $steps ms sizes]
    set sizes [dict create \
        pump_stage [dict merge [dict create cap_w $side cap_l $side \
            cap_units [dict get $steps units units]] $ms] \
        pump_out [dict create cap_w $side cap_l $side md_w [dict get $out w] md_l [dict get $out l] \
            mo_w [dict get $out w] mo_l [dict get $out l]] \
        pump_core [dict create cout_units [dict get $steps cout units] \
            cout_w [dict get $steps cout side] cout_l [dict get $steps cout side]]]
    lassign [apply_overrides $sizes [dict get $design override] [dict get $ctx grid]] sizes applied
    dict set steps overrides $applied

    # Build the printed lines
    set lines [list "pumpsize size: corners [join [dict get $ctx corners] {, }]; worst corner of each figure\
        by corners::worst" "choices ([dict get $design file]; reasons there)"]
    lappend lines {*}[choice_lines $ctx]
    lappend lines "1 devices"
    foreach step {dev native cap} { lappend lines {*}[dict get $steps $step lines] }
    foreach step {out stage units} { lappend lines {*}[dict get $steps $step lines] }
    lappend lines {*}[dict get $steps line lines]
    foreach step {cout ms} { lappend lines {*}[dict get $steps $step lines] }
    lappend lines {*}[override_lines $applied] {*}[summary_lines $ctx $steps $sizes]
    dict set steps parts [ratings::size_parts $ctx $steps]
    lappend lines {*}[dict get $steps parts lines]
    return [dict create sizes $sizes lines $lines steps $steps]
}

# Format the choices
proc size::choice_lines {ctx} {
    set keys {stages switch diode capacitor hv_l_um native_l_um cap_unit_max_um
        native_j_max_a_per_um reach_margin_v line_step_v ripple_fraction drop_fraction
        ms_finger_max_um mn_ratio mp_ratio md_ratio selector_w_um unit_reach_margin_v cap_units_min}
    set words {}
    foreach key $keys {
        set v [dict get $ctx design choice $key]
        lappend words "$key [expr {[string match sky130_fd_pr__* $v] ? [short $v] : $v}]"
    }
    set lines {}
    for {set k 0} {$k < [llength $words]} {incr k 4} {
        lappend lines "  [join [lrange $words $k [expr {$k + 3}]] {, }]"
    }
    set e [dict get $ctx design estimate]
    lappend lines "  estimates: alpha [dict get $e alpha], divider_gain [dict get $e divider_gain],\
        loop_delay_periods [dict get $e loop_delay_periods], decision_gates_same_cycle\
        [dict get $e decision_gates_same_cycle]"
    return $lines
}

# Format the overrides
proc size::override_lines {applied} {
    if {![llength $applied]} {
        return [list "6 overrides: none"]
    }
    set lines [list "6 overrides"]
    foreach a $applied {
        lassign $a param from to reason
        lappend lines "  $param $from -> $to: $reason"
    }
    return $lines
}

# Format the summary
proc size::summary_lines {ctx steps sizes} {
    set st [dict get $sizes pump_stage]
    set po [dict get $sizes pump_out]
    set pc [dict get $sizes pump_core]
    set stage [dict get $steps units]
    set units [dict get $stage units]
    set vo [corners::worst min [dict get $stage vo_load]]
    set vh [corners::worst min [dict get $stage vo_heavy]]
    set rp [corners::worst max [dict get $steps cout ripple]]
    set dr [corners::worst max [dict get $steps ms drop]]
    set ln [corners::worst min [dict get $steps line v_out]]
    set v_trip [v_trip $ctx [lindex $vo 0]]
    set rows [list {figure worst value bound} \
        [list "V_out at iload" [lindex $vo 0] [format "%.3f V" [lindex $vo 1]] \
            [format ">= %.3f V (V_trip + unit_reach_margin_v)" \
                [expr {$v_trip + [choice $ctx unit_reach_margin_v]}]]] \
        [list "V_out at 45 uA" [lindex $vh 0] [format "%.3f V" [lindex $vh 1]] \
            [format ">= %g V (load45_min, stretch)%s" [dict get $ctx v_min] \
            [expr {[dict get $stage heavy_met] ? "" : ": not met with $units units"}]]] \
        [list "ripple" [lindex $rp 0] [format "%.1f mV" [expr {1e3 * [lindex $rp 1]}]] \
            [format "<= %.1f mV (ripple_fraction x ripple)" \
                [expr {1e3 * [choice $ctx ripple_fraction] * [dict get $ctx ripple_max]}]]] \
        [list "MS drop at 45 uA" [lindex $dr 0] [format "%.1f mV" [expr {1e3 * [lindex $dr 1]}]] \
            [format "<= %.1f mV (drop_fraction x stage_drop)" \
                [expr {1e3 * [choice $ctx drop_fraction] * [dict get $ctx drop_max]}]]] \
        [list "V_out at iload, VDD - step" [lindex $ln 0] [format "%.3f V" [lindex $ln 1]] \
            [format ">= %.3f V (V_trip, line: stretch)%s" $v_trip \
            [expr {[llength [dict get $steps line short]] ? ": does not reach regulation" : ""}]]]]
    set lines [list "summary" \
        "  pump_stage  C [dict get $st cap_units] x [dict get $st cap_w] x [dict get $st cap_l] um,\
        MS [dict get $st ms_w]/[dict get $st ms_l] nf [dict get $st ms_nf],\
        MN [dict get $st mn_w]/[dict get $st mn_l], MP [dict get $st mp_w]/[dict get $st mp_l],\
        MD [dict get $st md_w]/[dict get $st md_l], MWA to MWD [dict get $st sel_w]/[dict get $st sel_l]" \
        "  pump_out    C [dict get $po cap_w] x [dict get $po cap_l] um,\
        MD6 [dict get $po md_w]/[dict get $po md_l], MO [dict get $po mo_w]/[dict get $po mo_l]" \
        "  pump_core   C_out [dict get $pc cout_units] x [dict get $pc cout_w] x [dict get $pc cout_l] um" \
        {*}[columns $rows 2]]
    return $lines
}

# Format the parameter file
proc size::params_text {sizes header} {
    variable layout
    set lines {}
    foreach h $header { lappend lines "# $h" }
    foreach {cell keys} $layout {
        if {![dict exists $sizes $cell]} {
            return -code error "size: no sizes of $cell to write"
        }
        lappend lines "$cell \{"
        foreach key $keys {
            if {![dict exists $sizes $cell $key]} {
                return -code error "size: no size $cell.$key to write"
            }
            lappend lines [format "    %-10s %s" $key [dict get $sizes $cell $key]]
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

# Write beside and rename
# A failed run then never leaves half a file behind.
proc size::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path.part w]
    fconfigure $f -translation lf -encoding utf-8
    puts -nonewline $f $text
    close $f
    file rename -force $path.part $path
}
