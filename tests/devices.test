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
test switch_ron_pfet_above_nfet_at_same_drive {the design's choice: the NMOS is the stronger} -body {
    set t [table tt_27 switch_ron]
    expr {[devices::ron $t sky130_fd_pr__pfet_g5v0d10v5 0.5 0 2.4] > 2 * [devices::ron $t sky130_fd_pr__nfet_g5v0d10v5 0.5 0 2.4]}
} -result 1

# ---- MIM

# Compute the stage capacitor from the kit's formula C = ca (W + dw) (L + dw)
# At nom, the 30 x 30 um capacitor gives 2.00 fF/um2 x 30.15^2 = 1.818045 pF.
proc kit_mim {cap} {
    set m [inputs::get $::inputs kit mim $cap]
    set w [inputs::number $::inputs params pump_stage cap_w]
    set l [inputs::number $::inputs params pump_stage cap_l]
    set dw [dict get $m dw_um]
    return [expr {[dict get $m ca_f_per_um2] * ($w + $dw) * ($l + $dw)}]
}

# Compute the stage capacitor from the table's fit C = ca A + cp P
proc table_mim {corner} {
    set m [devices::mim [table $corner mim]]
    set w [inputs::number $::inputs params pump_stage cap_w]
    set l [inputs::number $::inputs params pump_stage cap_l]
    return [expr {[dict get $m ca_f_per_um2] * $w * $l + [dict get $m cp_f_per_um] * 2 * ($w + $l)}]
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
    devices::ron [table tt_27 switch_ron] sky130_fd_pr__nfet_g5v0d10v5 0.5 0 0.999
} -returnCodes error -match glob -result {*VGS 0.999 V is outside the table's range 1 to 3 V*}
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
