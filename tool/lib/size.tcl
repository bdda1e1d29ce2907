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
        pump_out   {cap_w cap_l cap_units ms_w ms_l mn_w mn_l mp_w mp_l mo_w mo_l mo_nf md_w md_l mx_w mx_l
            sel_w sel_l boost_w boost_l}
        pump_core  {cout_units cout_w cout_l cout_plate}
    }
    # List the whole-number keys and the keys that name a choice
    # Every other key is a length in um.
    variable counts {ms_nf 1 mo_nf 1 cap_units 1 cout_units 0}
    variable words {cout_plate {vdd pair}}
    # List the tables read at each corner
    variable kinds {switch_ron native_drop mim}
}

# Load the sizing steps
# Each step's namespace takes its path from size, so they are read once size exists.
apply {{dir} {
    foreach module {stages output_stage capacitors} {
        source [file join $dir $module.tcl]
    }
}} [file dirname [file normalize [info script]]]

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
        v_max [bound $spec vout_max max] \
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

# Compute the trip point
proc size::v_trip {ctx corner} {
    return [expr {[at $ctx $corner vref] * [estimate $ctx divider_gain]}]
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

# Apply the designer's overrides (step 6)
proc size::apply_overrides {sizes overrides grid} {
    variable layout
    variable counts
    variable words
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
        if {[dict exists $words $key]} {
            if {$value ni [dict get $words $key]} {
                return -code error "size: override $param: '$value' is none of\
                    [join [dict get $words $key] {, }]"
            }
        } elseif {[dict exists $counts $key]} {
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
    set units [dict get $sizes pump_stage cap_units]
    if {$units > $stages::units_max} {
        return -code error "size: pump_stage cap_units $units: the layout draws at most\
            $stages::units_max units a stage"
    }

    # Check that series pairs come whole
    set units [dict get $sizes pump_core cout_units]
    if {[dict get $sizes pump_core cout_plate] eq "pair" && $units % 2} {
        return -code error "size: pump_core cout_units $units: series pairs take an even count"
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
    dict set steps dev [stages::choose_switch $ctx]
    dict set steps native [stages::choose_native $ctx]
    dict set steps cap [capacitors::choose $ctx]
    dict set steps out [output_stage::switches $ctx]
    dict set steps stage [stages::capacitance $ctx [dict get $steps out] [dict get $steps cap]]
    dict set steps units [stages::units $ctx [dict get $steps stage] [dict get $steps cap]]

    # Take the line step and C_out with the chosen units
    set chosen [dict merge [dict get $steps stage] [dict filter [dict get $steps units] key c_at v_rev]]
    dict set steps line [stages::line_step $ctx [dict get $steps out] $chosen]
    dict set steps cout [capacitors::c_out $ctx [dict get $steps out] $chosen [dict get $steps cap]]
    dict set steps plate [capacitors::plate $ctx [dict get $steps cout] [dict get $steps cap]]
    dict set steps ms [stages::switches $ctx [dict get $steps dev]]

    # Collect the sizes
    set side [dict get $steps stage side]
    set out [dict get $steps out]
    set ms [dict get $steps ms sizes]
    set sizes [dict create \
        pump_stage [dict merge [dict create cap_w $side cap_l $side \
            cap_units [dict get $steps units units]] $ms] \
        pump_out [dict merge [dict create cap_w $side cap_l $side \
            cap_units [dict get $steps units units]] [dict get $out sizes]] \
        pump_core [dict create cout_units [dict get $steps plate units] \
            cout_w [dict get $steps cout side] cout_l [dict get $steps cout side] \
            cout_plate [dict get $steps plate plate]]]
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
    foreach step {cout plate ms} { lappend lines {*}[dict get $steps $step lines] }
    lappend lines {*}[override_lines $applied] {*}[summary_lines $ctx $steps $sizes]
    dict set steps parts [ratings::size_parts $ctx $steps]
    lappend lines {*}[dict get $steps parts lines]
    return [dict create sizes $sizes lines $lines steps $steps]
}

# Format the choices
proc size::choice_lines {ctx} {
    set keys {stages switch diode capacitor hv_l_um native_l_um cap_unit_max_um
        out_start_ratio boost_pair_w_um boost_cap_ratio boost_cap_min_um reach_margin_v line_step_v ripple_fraction drop_fraction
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
        "  pump_out    C [dict get $po cap_units] x [dict get $po cap_w] x [dict get $po cap_l] um,\
        MS6 [dict get $po ms_w]/[dict get $po ms_l], MO [dict get $po mo_w]/[dict get $po mo_l],\
        MN6 [dict get $po mn_w], MP6 [dict get $po mp_w], MD6 and MDO [dict get $po md_w],\
        MXA and MXB [dict get $po mx_w], CX and CY [dict get $po boost_w] x [dict get $po boost_l] um" \
        "  pump_core   C_out [dict get $pc cout_units] x [dict get $pc cout_w] x [dict get $pc cout_l] um,\
        [expr {[dict get $pc cout_plate] eq "vdd" ? "bottom plates on VDD" : "series pairs from VPP to VSS"}]" \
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
