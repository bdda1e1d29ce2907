# Output stage sizing

namespace eval output_stage {
    # Take the common helpers (choice, each, columns and the others) from size
    namespace path ::size
}

# Size the output stage (step 2)
# MS6 carries node 5's charge onto node 6 and MO node 6's onto VPP, each while its node is high.
# Both gates are GA, which the pair MN6 and MP6 ties to node 5 (MS6 off, MO on) or to the boost
# node X (MS6 on, MO off). X sits one boost above VPP, so both switches see about 2 alpha VDD of
# drive, as MS does in a stage. MS6 takes the stage's MS size, and MO the width that gives the
# PMOS the same R_on at the worst corner. The drops are 2 I R_on, as for MS.
proc output_stage::switches {ctx} {
    set grid [dict get $ctx grid]
    set l [length_choice $ctx hv_l_um]
    set dev [stages::choose_switch $ctx]
    set ms [dict get [stages::switches $ctx $dev] sizes]
    set ms_w [dict get $ms ms_w]
    set device_n [dict get $dev device]
    set device_p [string map {nfet pfet} $device_n]

    # Scale MO to the PMOS's R*W
    set rw_n [each $ctx corner {
        devices::ron [table $ctx $corner switch_ron] $device_n $l 0.0 [lindex [stages::gate_drive $ctx $corner] 1]
    }]
    set rw_p [each $ctx corner {
        devices::ron [table $ctx $corner switch_ron] $device_p $l 0.0 [lindex [stages::gate_drive $ctx $corner] 1]
    }]
    set worst_n [corners::worst max $rw_n]
    set worst_p [corners::worst max $rw_p]
    set mo_want [expr {$ms_w * [lindex $worst_p 1] / [lindex $worst_n 1]}]
    set finger [choice $ctx ms_finger_max_um]
    set mo_nf [expr {$mo_want > $finger ? int(ceil($mo_want / $finger)) : 1}]
    set mo_w [grid_text $ctx [expr {$mo_nf * [grid_up [expr {$mo_want / $mo_nf}] $grid]}]]

    # Take the drops at each corner's load
    set drop [each $ctx corner { expr {2.0 * [at $ctx $corner iload] * [dict get $rw_n $corner] / $ms_w} }]
    set v_last [each $ctx corner { expr {2.0 * [at $ctx $corner iload] * [dict get $rw_p $corner] / $mo_w} }]

    # Size the pair, the start-up diodes, the boost pair and the boost capacitors
    set sizes [dict create ms_w $ms_w ms_l $l]
    foreach {key ratio} {mn mn_ratio mp mp_ratio md out_start_ratio} {
        dict set sizes ${key}_w [grid_up [expr {[choice $ctx $ratio] * $ms_w}] $grid]
        dict set sizes ${key}_l $l
    }
    dict set sizes mo_w $mo_w
    dict set sizes mo_l $l
    dict set sizes mo_nf $mo_nf
    dict set sizes mx_w [length_choice $ctx boost_pair_w_um]
    dict set sizes mx_l $l
    dict set sizes sel_w [length_choice $ctx selector_w_um]
    dict set sizes sel_l $l
    set c_gate [expr {[estimate $ctx gate_cap_f_per_um2] * ($ms_w * $l + $mo_w * $l)}]
    set ratio [choice $ctx boost_cap_ratio]
    set least [dict get [capacitors::choose $ctx] least]
    set side [grid_up [capacitors::square_side [expr {$ratio * $c_gate}] $least] $grid]
    set side [grid_text $ctx [expr {max($side, [length_choice $ctx boost_cap_min_um])}]]
    dict set sizes boost_w $side
    dict set sizes boost_l $side

    set rows [list [corner_header $ctx figure] \
        [figure_row "R*W of [short $device_n] (Ohm um)" $rw_n %.0f max] \
        [figure_row "R*W of [short $device_p] (Ohm um)" $rw_p %.0f max] \
        [figure_row "V_d6 = 2 I R_on of MS6 (mV)" $drop %.1f max 1e3] \
        [figure_row "V_last = 2 I R_on of MO (mV)" $v_last %.1f max 1e3]]
    set lines [list "2 output stage: MS6 onto node 6 and MO onto VPP, both gated by GA at 2 alpha VDD" \
        {*}[columns $rows] \
        "  MS6 $ms_w/$l um (MS's size); MO = MS6 x [format %.0f [lindex $worst_p 1]] /\
        [format %.0f [lindex $worst_n 1]] Ohm um (worst R*W of each) = [format %.4f $mo_want] um\
        -> $mo_w/$l um, nf $mo_nf (fingers at most [format %g $finger] um)" \
        "  MN6 [dict get $sizes mn_w], MP6 [dict get $sizes mp_w], start-up diodes MD6 and MDO\
        [dict get $sizes md_w] (x[format %g [choice $ctx out_start_ratio]] MS6), boost pair MXA and MXB\
        [dict get $sizes mx_w], selectors [dict get $sizes sel_w] um, all at L $l um" \
        "  boost capacitors CX and CY $side x $side um: at least [format %g $ratio] x the gate\
        capacitance on GA ([format %.1f [expr {1e15 * $c_gate}]] fF, MS6 and MO)"]
    return [dict create sizes $sizes drop $drop v_last $v_last w $ms_w l $l mo_w $mo_w \
        c_gate $c_gate worst [corners::worst max [each $ctx corner {
            expr {[dict get $drop $corner] + [dict get $v_last $corner]}
        }]] lines $lines]
}
