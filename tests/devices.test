# Device table tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tool lib spec.tcl]
source [file join $root tool lib ngspice.tcl]
source [file join $root tool lib devices.tcl]
source [file join $root tool lib inputs.tcl]

# Build the tables of tt_27 and ss_120
set spec [spec::load [file join $root signoff vpp_pump.limits.toml] $root]
set inputs [inputs::load $root vpp_pump [dict get $spec kit]]
set work [file join $root build test_devices]
file delete -force $work
set started [clock milliseconds]
devices::build $spec {tt_27 ss_120} $work
puts "devices.test: tables for tt_27 and ss_120 built in\
    [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Load one corner's table
proc table {corner kind} {
    return [devices::load $::work $corner $kind]
}

# Compare within a relative tolerance
proc within {a b tol} {
    return [expr {abs($a - $b) <= $tol * abs($b)}]
}

# Run one deck in its own folder
proc direct {name deck required} {
    set logs [ngspice::run [list [dict create name $name dir [file join $::work direct $name] deck $deck]]]
    return [ngspice::values [dict get $logs $name] $required]
}

# Read the native drop deck and its bias
set native_deck [read [set f [open [file join $root design native_drop.spice]]]][close $f]
regexp -line {^vs s 0 (\S+)$} $native_deck -> native_vsb
regexp -line {^id 0 d (\S+)$} $native_deck -> native_i
regexp -line {^xm .* W=(\S+) L=(\S+)$} $native_deck -> native_w native_l

# Move the native drop circuit to another corner and bias
proc native_at {corner vsb i} {
    set c [devices::corner_of $::spec $corner]
    set lines [list "native_drop at $corner: design/native_drop.spice's circuit" [devices::header $c]]
    foreach line [lrange [split $::native_deck \n] 1 end] {
        if {[regexp {^\s*(\*|\.lib|\.temp|\.param corner_temp)} $line]} { continue }
        regsub {^vs s 0 \S+$} $line "vs s 0 $vsb" line
        regsub {^id 0 d \S+$} $line "id 0 d $i" line
        lappend lines $line
    }
    return [join $lines \n]\n
}

# ---- native diode

test native_drop_8_1_at_10ua_5v_matches_direct_op_of_native_drop_spice_tt_27 {
    The table against a second simulation: design/native_drop.spice run as it is (its own .lib
    tt section at 27 C), within 1 %.
} -body {
    set deck [string map [list /opt/pdk [ngspice::pdk_root]] $native_deck]
    set op [dict get [direct native_drop_spice $deck v_last_v] v_last_v]
    set t [devices::native_drop [table tt_27 native_drop] $native_l $native_vsb [expr {$native_i / $native_w}]]
    list [within $t $op 0.01] $t $op
} -match glob -result {1 *}
test native_drop_8_1_at_10ua_5v_is_near_0p9_v_at_tt_27 {
    About 0.7 V of threshold at 5 V of body bias, and 0.904 V from the one-off deck design/native_drop.spice.
} -body {
    set t [devices::native_drop [table tt_27 native_drop] $native_l $native_vsb [expr {$native_i / $native_w}]]
    expr {$t > 0.85 && $t < 0.95}
} -result 1
test native_drop_8_1_at_10ua_5v_matches_direct_op_ss_120 {
    The same circuit under ss_120's models (ss, 120 C), within 1 %.
} -body {
    set op [dict get [direct native_ss_120 [native_at ss_120 $native_vsb $native_i] v_last_v] v_last_v]
    set t [devices::native_drop [table ss_120 native_drop] $native_l $native_vsb [expr {$native_i / $native_w}]]
    list [within $t $op 0.01] $t $op
} -match glob -result {1 *}
test native_drop_between_grid_points_within_3pct_of_direct_op {
    VSB 4.25 V (between 4 and 4.5) and 1.8 uA/um (between 1.6 and 2): interpolation in VSB and log I.
} -body {
    set i [expr {1.8e-6 * $native_w}]
    set op [dict get [direct native_between [native_at tt_27 4.25 $i] v_last_v] v_last_v]
    set t [devices::native_drop [table tt_27 native_drop] $native_l 4.25 1.8e-6]
    list [within $t $op 0.03] $t $op
} -match glob -result {1 *}
test native_drop_rises_with_body_bias {body effect: the drop at 5 V is above the drop at 0 V} -body {
    set t [table tt_27 native_drop]
    expr {[devices::native_drop $t 1 5 1.25e-6] > [devices::native_drop $t 1 0 1.25e-6] + 0.3}
} -result 1

# ---- transfer switch

test switch_ron_nfet_at_2vdd_matches_direct_op {
    nfet_g5v0d10v5 at the table's first length, VSB 0, VGS = 2 VDD of the corner, against a direct
    .op of one device at the table's width and VDS, within 1 %.
} -body {
    set c [devices::corner_of $spec tt_27]
    set vgs [expr {2 * [dict get $c vdd]}]
    set w $devices::switch_w_um
    set l [lindex $devices::switch_l_um 0]
    set vds $devices::switch_vds
    set deck [join [list "switch_ron at tt_27: one point (tests/devices.test)" [devices::header $c] \
        "vs s 0 0" "vg g s $vgs" "vd d s $vds" "xm d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=$w L=$l" \
        .control op "let r_times_w = $vds / abs(i(vd)) * $w" "print r_times_w" .endc .end] \n]
    set op [dict get [direct ron_point $deck r_times_w] r_times_w]
    set t [devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_g5v0d10v5 $l 0 $vgs]
    list [within $t $op 0.01] $t $op
} -match glob -result {1 *}
test switch_ron_between_grid_points_within_3pct_of_direct_op {VSB 0.5 V, VGS 2.35 V} -body {
    set c [devices::corner_of $spec tt_27]
    set w $devices::switch_w_um
    set l [lindex $devices::switch_l_um 0]
    set vds $devices::switch_vds
    set deck [join [list "switch_ron at tt_27: between grid points (tests/devices.test)" \
        [devices::header $c] "vs s 0 0.5" "vg g s 2.35" "vd d s $vds" \
        "xm d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=$w L=$l" \
        .control op "let r_times_w = $vds / abs(i(vd)) * $w" "print r_times_w" .endc .end] \n]
    set op [dict get [direct ron_between $deck r_times_w] r_times_w]
    set t [devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_g5v0d10v5 $l 0.5 2.35]
    list [within $t $op 0.03] $t $op
} -match glob -result {1 *}

# Run the pfet switch as the table mirrors it (source at 0, gate at -VGS, drain at -VDS, n-well at
# +VSB) and return its R*W
proc pfet_ron {name l vsb vgs} {
    set c [devices::corner_of $::spec tt_27]
    set w $devices::switch_w_um
    set vds $devices::switch_vds
    set deck [join [list "switch_ron at tt_27: pfet at one point (tests/devices.test)" [devices::header $c] \
        "vb b 0 $vsb" "vg g 0 -$vgs" "vd d 0 -$vds" "xm d g 0 b sky130_fd_pr__pfet_g5v0d10v5 W=$w L=$l" \
        .control op "let r_times_w = $vds / abs(i(vd)) * $w" "print r_times_w" .endc .end] \n]
    return [dict get [direct $name $deck r_times_w] r_times_w]
}
test switch_ron_pfet_at_2vdd_matches_direct_op {
    pfet_g5v0d10v5 at L 0.5 um, n-well at the source, V_SG = 2 VDD of the corner, against a direct
    .op of one device at the table's width and VDS, within 1 %.
} -body {
    set vgs [expr {2 * [dict get [devices::corner_of $spec tt_27] vdd]}]
    set op [pfet_ron ron_pfet_point 0.5 0 $vgs]
    set t [devices::ron [table tt_27 switch_ron] sky130_fd_pr__pfet_g5v0d10v5 0.5 0 $vgs]
    list [within $t $op 0.01] $t $op
} -match glob -result {1 *}
test switch_ron_pfet_long_with_well_bias_matches_direct_op {
    The grid point L 1 um, n-well 3 V above the source, V_SG 2.4 V: the body's sense and the
    second length, within 1 %.
} -body {
    set op [pfet_ron ron_pfet_well 1 3 2.4]
    set t [devices::ron [table tt_27 switch_ron] sky130_fd_pr__pfet_g5v0d10v5 1 3 2.4]
    list [within $t $op 0.01] $t $op
} -match glob -result {1 *}
test switch_ron_pfet_above_nfet_at_same_drive {the design's choice: the NMOS is the stronger} -body {
    set t [table tt_27 switch_ron]
    expr {[devices::ron $t sky130_fd_pr__pfet_g5v0d10v5 0.5 0 2.4] > 2 * [devices::ron $t sky130_fd_pr__nfet_g5v0d10v5 0.5 0 2.4]}
} -result 1

# ---- MIM

# Compute the kit's largest MIM unit from the kit's formula C = ca (W + dw) (L + dw)
# The unit is the design's cap_unit_max_um of 30 x 30 um, as C_out's units are drawn, and not the
# sized stage capacitor, so that the check does not move with the sizing. At nom it gives
# 2.00 fF/um2 x 30.15^2 = 1.818045 pF.
set unit_um [inputs::number $inputs choice cap_unit_max_um]
proc kit_mim {cap} {
    set m [inputs::get $::inputs kit mim $cap]
    set dw [dict get $m dw_um]
    return [expr {[dict get $m ca_f_per_um2] * ($::unit_um + $dw) * ($::unit_um + $dw)}]
}

# Compute the same unit from the table's fit C = ca A + cp P
proc table_mim {corner} {
    set m [devices::mim [table $corner mim]]
    set side $::unit_um
    return [expr {[dict get $m ca_f_per_um2] * $side * $side + [dict get $m cp_f_per_um] * 4 * $side}]
}
test mim_nom_density_gives_the_kits_30x30_within_1pct {
    ca A + cp P of the table at tt_27 (cap nom) against the kit's formula: 1.818045 pF by hand.
} -body {
    set hand [kit_mim nom]
    list [within [table_mim tt_27] $hand 0.01] [within $hand 1.818045e-12 1e-6] [table_mim tt_27]
} -match glob -result {1 1 *}
test mim_area_density_is_the_kits_ca_within_1pct {the fit's ca against 2.00 fF/um2} -body {
    within [dict get [devices::mim [table tt_27 mim]] ca_f_per_um2] [inputs::get $inputs kit mim nom ca_f_per_um2] 0.01
} -result 1
test mim_high_cap_at_ss_120_exceeds_nom_and_matches_the_kits_high {
    ss_120 sets cap high: its 30 x 30 is larger than tt_27's and within 1 % of the kit's high formula.
} -body {
    list [expr {[table_mim ss_120] > [table_mim tt_27]}] [within [table_mim ss_120] [kit_mim high] 0.01]
} -result {1 1}

# ---- mismatch

set tt [devices::corner_of $spec tt_27]
test mismatch_same_seed_repeats_exactly {two runs of seed 1001 print the same figures} -body {
    set a [devices::mismatch_sample $spec tt_27 1001 [file join $work seed a]]
    set b [devices::mismatch_sample $spec tt_27 1001 [file join $work seed b]]
    expr {$a eq $b}
} -result 1
test mismatch_different_seeds_differ_in_every_figure {seeds 1001 and 1002} -body {
    set a [devices::mismatch_sample $spec tt_27 1001 [file join $work seed a]]
    set b [devices::mismatch_sample $spec tt_27 1002 [file join $work seed c]]
    set same {}
    dict for {name v} $a {
        if {$v == [dict get $b $name]} { lappend same $name }
    }
    set same
} -result {}
test mismatch_off_leaves_every_pair_equal {
    MC_MM_SWITCH 0: the kit's AGAUSS terms vanish, so the values that move above come from it.
} -body {
    set a [devices::mismatch_sample $spec tt_27 1001 [file join $work seed off] 0]
    # Allow 1e-6 mV, because the solver leaves the pairs about 1e-11 mV apart.
    expr {[tcl::mathfunc::max {*}[lmap v [dict values $a] {expr {abs($v)}}]] < 1e-6}
} -result 1
test mismatch_table_was_built_from_seed_1001_first {the table's first run repeats a fresh one} -body {
    set fresh [devices::mismatch_sample $spec tt_27 1001 [file join $work seed d]]
    set log [glob [file join $work runs devices tt_27 mismatch s1001 *.log]]
    expr {[ngspice::values $log [dict keys $fresh]] eq $fresh}
} -result 1
test mismatch_avt_nfet_plausible_and_near_the_kits_parameter {
    40 samples a size: within 30 % of sqrt(2) * 5.456 mV um (the kit's sw_mm_vth0 of
    nfet_01v8_lvt, models_global.spice), about twice the 40-sample spread of a sigma.
} -body {
    set a [devices::mismatch [table tt_27 mismatch] sky130_fd_pr__nfet_01v8_lvt]
    list [expr {$a > 0}] [within $a [expr {sqrt(2) * 5.456}] 0.3]
} -result {1 1}
test mismatch_avt_pfet_plausible {positive, between 5 and 30 mV um} -body {
    set a [devices::mismatch [table tt_27 mismatch] sky130_fd_pr__pfet_01v8_lvt]
    expr {$a > 5 && $a < 30}
} -result 1
test mismatch_sigma_falls_with_area {Pelgrom: the largest pair of each kind is the best matched} -body {
    set t [table tt_27 mismatch]
    lmap d {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} {
        expr {[devices::mismatch_sigma $t $d 4 2] < [devices::mismatch_sigma $t $d 1 0.35]}
    }
} -result {1 1}
test mismatch_resistor_ratio_sigma_plausible {between 0.3 and 10 % for both segment lengths} -body {
    set t [table tt_27 mismatch]
    lmap l $devices::resistor_l_um {
        set s [devices::mismatch_sigma $t sky130_fd_pr__res_xhigh_po_0p35 0.35 $l]
        expr {$s > 0.3 && $s < 10}
    }
} -result {1 1}

# Read a matching constant of the kit (models_global.spice)
proc kit_matching {name} {
    set path [file join [ngspice::pdk_root] sky130A libs.tech combined continuous models_global.spice]
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line "^\\+ sw_mm_$name = (\\S+)" $text -> v] || ![string is double -strict $v]} {
        return -code error "no number for sw_mm_$name in $path"
    }
    return $v
}

# List the pair sizes (W L in um)
set pair_sizes {{1 0.35} {2 1} {4 2}}

# Step each pair device's delvto by +5 and -5 mV in one direct run, diode-connected at 0.5 uA a
# square as in the table, and return the VGS moved per volt of delvto by device and size
proc vgs_per_vth {} {
    set c [devices::corner_of $::spec tt_27]
    set lines [list "mismatch at tt_27: VGS per delvto of the pair devices (tests/devices.test)" \
        [devices::header $c]]
    set names {}
    set alters {}
    set prints {}
    set k 0
    foreach {device polarity} {sky130_fd_pr__nfet_01v8_lvt 1 sky130_fd_pr__pfet_01v8_lvt -1} {
        foreach size $::pair_sizes {
            lassign $size w l
            incr k
            set i [format %.6g [expr {0.5e-6 * $w / $l}]]
            lappend lines [expr {$polarity > 0 ? "i$k 0 d$k $i" : "i$k d$k 0 $i"}] \
                "x$k d$k d$k 0 0 $device W=$w L=$l"
            set m "@m.x$k.m$device\[delvto\]"
            lappend names [list $device $w $l] $k
            lappend prints "let nominal$k = abs($m)" "print nominal$k"
            lappend alters "alter $m = STEP"
        }
    }
    set up [lmap k [dict values $names] {list "let up$k = v(d$k)" "print up$k"}]
    set down [lmap k [dict values $names] {list "let down$k = v(d$k)" "print down$k"}]
    lappend lines .control op {*}$prints {*}[string map {STEP 0.005} $alters] op {*}[concat {*}$up] \
        {*}[string map {STEP -0.005} $alters] op {*}[concat {*}$down] .endc .end
    set required {}
    dict for {key k} $names { lappend required nominal$k up$k down$k }
    set v [direct vgs_per_vth [join $lines \n]\n $required]

    # Refuse a nominal delvto, because the steps are set as absolute values around zero
    set out {}
    dict for {key k} $names {
        if {[dict get $v nominal$k] > 1e-12} {
            return -code error "$key has a nominal delvto of [dict get $v nominal$k] V, not 0"
        }
        dict set out $key [expr {abs([dict get $v up$k] - [dict get $v down$k]) / 0.01}]
    }
    return $out
}

# Compare each row's sigma with a hand figure
proc rows_near {device sizes hand tol} {
    set t [table tt_27 mismatch]
    set out {}
    foreach size $sizes expected $hand {
        set sigma [devices::mismatch_sigma $t $device {*}$size]
        lappend out [expr {[within $sigma $expected $tol] ? 1 :
            "$size: sigma $sigma, hand [format %.4g $expected]"}]
    }
    return $out
}

# The lvt fets' only mismatch term is delvto = sw_mm_vth0 AGAUSS(0, 1, 1) / sqrt(L W)
# (models_fet.spice), drawn for each device of a pair, so a pair's dVth has the sigma
# sqrt(2) sw_mm_vth0 / sqrt(W L). At fixed current a diode's VGS moves by s dVth, s from the
# direct run above (nfet 0.97 to 0.99, pfet 0.79 to 0.87). The pfet at 1 x 0.35 um:
# 1.41421 * 10.89 mV um / 0.59161 um * 0.786 = 20.46 mV.
# A sigma of 40 samples spreads by 1 / sqrt(2 * 39) = 11.3 %, so each row is held within 35 %
# (3.1 of those) of the hand figure, where a factor of 2 or one half lies far outside.
proc fet_hand {device} {
    set a [kit_matching vth0_$device]
    set s [vgs_per_vth]
    return [lmap size $::pair_sizes {
        lassign $size w l
        expr {sqrt(2) * 1000 * $a / sqrt($w * $l) * [dict get $s [list $device $w $l]]}
    }]
}
test mismatch_nfet_sigma_of_every_size_near_the_kits_delvto_term {
    sky130_fd_pr__nfet_01v8_lvt with sw_mm_vth0 5.456e-3 V um: 12.6, 5.35 and 2.70 mV by hand.
} -body {
    rows_near sky130_fd_pr__nfet_01v8_lvt $pair_sizes [fet_hand sky130_fd_pr__nfet_01v8_lvt] 0.35
} -result {1 1 1}
test mismatch_pfet_sigma_of_every_size_near_the_kits_delvto_term {
    sky130_fd_pr__pfet_01v8_lvt with sw_mm_vth0 1.089e-2 V um: 20.5, 9.42 and 4.62 mV by hand.
} -body {
    rows_near sky130_fd_pr__pfet_01v8_lvt $pair_sizes [fet_hand sky130_fd_pr__pfet_01v8_lvt] 0.35
} -result {1 1 1}

# The xhigh_po body carries rbody0 (1 + sw_mm_res_xhigh_po AGAUSS(0, 1, 1) / sqrt(W L)), the heads
# their own term (models_resistors.spice). At W 0.35 um the body is
# 2000 ohm (L - 0.0592) / (0.35 - 0.056 - 0.0672 (0.69 - 0.35)) = 2000 ohm (L - 0.0592) / 0.271152
# and each head 188.2 / (0.271152 + 1.41) = 111.95 ohm, so the body holds 0.99696 of R at L 10 um
# (73322 ohm) and 0.99939 at L 50. The heads' 0.063 / sqrt(0.35) = 10.6 % acts on 0.3 % of R and
# adds 0.01 % of the sigma in quadrature, which is left out. The ratio's sigma is then
# 100 sqrt(2) 0.0464 / sqrt(0.35 L) * share: 100 * 1.41421 * 0.0464 / 1.87083 * 0.99696 = 3.497 %
# at L 10 and 100 * 1.41421 * 0.0464 / 4.18330 * 0.99939 = 1.568 % at L 50, each within 35 % as above.
proc resistor_share {l} {
    set body [expr {2000 * ($l - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))}]
    set head [expr {188.2 / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35) + 1.41)}]
    return [expr {$body / ($body + 2 * $head)}]
}
test mismatch_resistor_sigma_of_both_lengths_near_the_kits_body_term {
    sky130_fd_pr__res_xhigh_po_0p35 at L 10 and 50 um: 3.497 and 1.568 % by hand.
} -body {
    set a [kit_matching sky130_fd_pr__res_xhigh_po]
    set hand [lmap l {10 50} {expr {100 * sqrt(2) * $a / sqrt(0.35 * $l) * [resistor_share $l]}}]
    list {*}[rows_near sky130_fd_pr__res_xhigh_po_0p35 {{0.35 10} {0.35 50}} $hand 0.35] \
        [within [lindex $hand 0] 3.497 1e-3] [within [lindex $hand 1] 1.568 1e-3]
} -result {1 1 1 1}
test mismatch_a_column_is_sigma_times_sqrt_wl_in_every_row {
    A = sigma sqrt(W L), held to 2e-5 for two figures of 6 digits each.
} -body {
    lmap row [dict get [table tt_27 mismatch] rows] {
        lassign $row device w l n sigma a
        expr {[within $a [expr {$sigma * sqrt($w * $l)}] 2e-5] ? 1 : "$device $w $l: A $a, sigma $sigma"}
    }
} -result {1 1 1 1 1 1 1 1}
test mismatch_samples_column_counts_the_runs_of_seeds_1001_to_1040 {
    40 folders s1001 to s1040, one log each, and 40 in every row.
} -body {
    set dirs [lsort [glob -nocomplain -directory [file join $work runs devices tt_27 mismatch] -type d s*]]
    set logs [lmap d $dirs {llength [glob -nocomplain -directory $d *.log]}]
    list [llength $dirs] [file tail [lindex $dirs 0]] [file tail [lindex $dirs end]] [lsort -unique $logs] \
        [lsort -unique [lmap row [dict get [table tt_27 mismatch] rows] {lindex $row 3}]]
} -result {40 s1001 s1040 1 40}
test kit_matching_of_a_name_the_kit_lacks_fails {the made-up kit's device} -body {
    kit_matching vth0_nokit_nfet
} -returnCodes error -match glob -result {no number for sw_mm_vth0_nokit_nfet in */models_global.spice}
test mismatch_only_at_the_typical_corner {ss_120 has no mismatch table} -body {
    devices::load $work ss_120 mismatch
} -returnCodes error -match glob -result {*no mismatch table for corner "ss_120"*typical corner only*}

# ---- table edges

test native_drop_at_the_edges_holds {VSB 0 and 8, I/W 0.1 and 100 uA/um} -body {
    set t [table tt_27 native_drop]
    llength [list [devices::native_drop $t 1 0 1e-7] [devices::native_drop $t 2 8 1e-4]]
} -result 2
test native_drop_vsb_above_table_fails {} -body {
    devices::native_drop [table tt_27 native_drop] 1 8.001 1.25e-6
} -returnCodes error -match glob -result {*VSB 8.001 V is outside the table's range 0 to 8 V*}
test native_drop_vsb_below_table_fails {} -body {
    devices::native_drop [table tt_27 native_drop] 1 -0.001 1.25e-6
} -returnCodes error -match glob -result {*VSB -0.001 V is outside*}
test native_drop_current_below_table_fails {} -body {
    devices::native_drop [table tt_27 native_drop] 1 5 0.0999e-6
} -returnCodes error -match glob -result {*I/W 0.0999e-6 A/um is outside*}
test native_drop_current_above_table_fails {} -body {
    devices::native_drop [table tt_27 native_drop] 1 5 100.1e-6
} -returnCodes error -match glob -result {*I/W 100.1e-6 A/um is outside*}
test native_drop_length_not_in_table_fails {L 1.5 um: no neighbour's value} -body {
    devices::native_drop [table tt_27 native_drop] 1.5 5 1.25e-6
} -returnCodes error -match glob -result {*L 1.5 um is not in the native_drop table*}
test switch_ron_vgs_below_table_fails {} -body {
    devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_g5v0d10v5 0.5 0 0.899
} -returnCodes error -match glob -result {*VGS 0.899 V is outside the table's range 0.9 to 3 V*}
test switch_ron_vgs_above_table_fails {} -body {
    devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_g5v0d10v5 0.5 0 3.001
} -returnCodes error -match glob -result {*VGS 3.001 V is outside*}
test switch_ron_vsb_above_table_fails {} -body {
    devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_g5v0d10v5 0.5 6.001 2.4
} -returnCodes error -match glob -result {*VSB 6.001 V is outside*}
test switch_ron_vsb_below_table_fails {} -body {
    devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_g5v0d10v5 0.5 -0.001 2.4
} -returnCodes error -match glob -result {*VSB -0.001 V is outside*}
test switch_ron_length_not_in_table_fails {} -body {
    devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_g5v0d10v5 0.75 0 2.4
} -returnCodes error -match glob -result {*L 0.75 um is not in the switch_ron table*}
test switch_ron_unknown_device_fails {} -body {
    devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_01v8 0.5 0 2.4
} -returnCodes error -match glob -result {*device "sky130_fd_pr__nfet_01v8" is not in the switch_ron table*}
test mismatch_unknown_name_fails {} -body {
    devices::mismatch [table tt_27 mismatch] sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {*no mismatch of "sky130_fd_pr__nfet_01v8"*}
test mismatch_sigma_size_not_sampled_fails {} -body {
    devices::mismatch_sigma [table tt_27 mismatch] sky130_fd_pr__nfet_01v8_lvt 3 3
} -returnCodes error -match glob -result {*no sample at W 3 um, L 3 um*}
test lookup_on_the_wrong_kind_fails {} -body {
    devices::ron [table tt_27 native_drop] sky130_fd_pr__nfet_g5v0d10v5 0.5 0 2.4
} -returnCodes error -match glob -result {*wants a switch_ron table, got a native_drop table*}

# ---- broken, missing and unbuilt tables

# Copy tt_27's native drop table with an edit
set broken [file join $work broken]
proc broken {name edit} {
    set dir [file join $::broken $name tt_27]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $::work tt_27 native_drop.tsv]]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set f [open [file join $dir native_drop.tsv] w]
    puts -nonewline $f [apply [list lines $edit] $lines]
    close $f
    return [file join $::broken $name]
}
test table_missing_fails {the corner's folder holds no native_drop.tsv} -body {
    set out [broken missing {return ""}]
    file delete [file join $out tt_27 native_drop.tsv]
    devices::load $out tt_27 native_drop
} -returnCodes error -match glob -result {*no native_drop table for corner "tt_27"*missing}
test table_cut_mid_row_fails {the last line is half a row} -body {
    devices::load [broken cut_mid_row {return "[join [lrange $lines 0 100] \n]\n1\t2"}] tt_27 native_drop
} -returnCodes error -match glob -result {*is truncated*}
test table_cut_at_a_row_fails {whole rows lost, the end line gone with them} -body {
    devices::load [broken cut_at_row {return "[join [lrange $lines 0 100] \n]\n"}] tt_27 native_drop
} -returnCodes error -match glob -result {*is truncated*}
test table_missing_rows_fails {rows lost in the middle, the end line kept} -body {
    devices::load [broken hole {return "[join [concat [lrange $lines 0 10] [lrange $lines 12 end]] \n]\n"}] tt_27 native_drop
} -returnCodes error -match glob -result {*rows where its last line counts*}
test table_garbled_value_fails {} -body {
    devices::load [broken garbled {return "[join [lreplace $lines 5 5 "1\t2\t1e-06\tabc"] \n]\n"}] tt_27 native_drop
} -returnCodes error -match glob -result {*line 6: 'abc' is no number}
test table_wrong_header_fails {} -body {
    devices::load [broken header {return "[join [lreplace $lines 1 1 "L_um\tVSB\tI\tV_drop"] \n]\n"}] tt_27 native_drop
} -returnCodes error -match glob -result {*line 2 is not the header*}
test table_without_generated_line_fails {} -body {
    devices::load [broken no_first {return "[join [lrange $lines 1 end] \n]\n"}] tt_27 native_drop
} -returnCodes error -match glob -result {*line 1 is not the generated-by comment}
test corner_not_built_fails {ff_m40 was not built here} -body {
    devices::load $work ff_m40 native_drop
} -returnCodes error -match glob -result {*no tables for corner "ff_m40"*(built: *tt_27*)}
test unknown_kind_fails {} -body {
    devices::load $work tt_27 diode
} -returnCodes error -match glob -result {*no table kind "diode"*}
test build_of_a_corner_not_in_the_specification_fails {} -body {
    devices::build $spec {tt_27 xx_99} [file join $work never]
} -returnCodes error -match glob -result {*no corner "xx_99"; the specification has*}
test build_for_a_kit_without_roles_fails {the made-up kit} -body {
    devices::build [dict replace $spec kit nokit] {tt_27} [file join $work never]
} -returnCodes error -match glob -result {*no device roles for kit "nokit"*}

# Read the failure count before cleanupTests resets it
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
