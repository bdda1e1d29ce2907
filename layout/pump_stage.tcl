# Pump stage layout generator

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval pump_stage {
    namespace import ::layout::*

    variable cell pump_stage
    variable extent
    variable keys {cap_w cap_l cap_units ms_w ms_l ms_nf mn_w mn_l mp_w mp_l md_w md_l sel_w sel_l}

    # Layout rules in um, named as in the sky130 rule manual or Magic's deck
    variable rule [dict create]
    dict set rule dnwell_ring_out 0.40  ;# nwell.5a, ring outside the deep n-well
    dict set rule dnwell_ring_in  1.03  ;# nwell.6, ring inside the deep n-well
    dict set rule nwell_ntap      0.33  ;# diff/tap.19, n-well round MV n-tap
    dict set rule nwell_pdiff     0.33  ;# diff/tap.17, n-well round MV p-diffusion
    dict set rule ndiff_nwell     0.34  ;# diff/tap.9, MV n-diffusion to n-well
    dict set rule mvnwell_space   2.00  ;# nwell.8 (Magic), also across the p-well hole
    dict set rule ptap_nwell      0.13  ;# diff/tap.11, p-tap to n-well
    dict set rule ndiff_ptap      0.37  ;# diff/tap.15b, MV n-diffusion to MV p-tap
    dict set rule nwell_ptap      0.76  ;# diff/tap.20, MV n-tap or p-diffusion to p-tap
    dict set rule diff_tap        0.27  ;# diff/tap.3, MV diffusion to MV tap
    dict set rule mvdiff_space    0.30  ;# diff/tap.15a, MV diffusion to MV diffusion
    dict set rule tap_licon       0.12  ;# licon.7, applied all round
    dict set rule li_licon        0.08  ;# li.5, li past licon at its ends
    dict set rule m1_mcon_side    0.03  ;# met1.4, met1 round mcon
    dict set rule m1_mcon_end     0.06  ;# met1.5, met1 past mcon at its ends
    dict set rule m1_space        0.14  ;# met1.2
    dict set rule m2_space        0.14  ;# met2.2
    dict set rule capm_m3         1.34  ;# capm.11 (Magic), other met3 to MIM (KLayout capm.2b_a, 1.2 + 0.14)

    # Magic's GDS output grows HVI this far round MV diffusion and draws a narrow MV tap's HVI this
    # wide (CNTM). The edge ring is set in far enough to keep both inside the outline.
    dict set rule hvi_grow        0.185
    dict set rule hvi_width       0.84
}

# Inputs

proc pump_stage::read_extent {} {
    # Read the source and drain extent that the schematic writer also uses
    set path [file normalize [file join [file dirname [info script]] .. tool kits sky130.tcl]]
    if {![file readable $path]} { error "no readable kit file $path" }
    set i [interp create -safe]
    interp expose $i source
    try {
        $i eval [list source $path]
        set found [$i eval {info exists kit::sd_extent_um}]
        set extent [expr {$found ? [$i eval {set kit::sd_extent_um}] : ""}]
    } on error {message} {
        error "$path: $message"
    } finally {
        interp delete $i
    }
    if {!$found} { error "$path gives no sd_extent_um" }
    if {![string is double -strict $extent] || $extent <= 0} {
        error "$path gives sd_extent_um as '$extent', no positive number"
    }
    return $extent
}

proc pump_stage::read_sizes {} {
    variable cell
    variable keys
    return [read_entry $cell $keys]
}

# Drawing helpers

proc pump_stage::tap_bar {contact diff x1 y1 x2 y2} {
    # Draw a row of tap contacts, one contact wide
    variable rule
    set e [dict get $rule tap_licon]
    set le [dict get $rule li_licon]
    set ms [dict get $rule m1_mcon_side]
    set me [dict get $rule m1_mcon_end]
    rect $diff [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    rect $contact $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1 - $le}] $y1 [expr {$x2 + $le}] $y2
        rect m1 [expr {$x1 - $me}] [expr {$y1 - $ms}] [expr {$x2 + $me}] [expr {$y2 + $ms}]
    } else {
        rect li $x1 [expr {$y1 - $le}] $x2 [expr {$y2 + $le}]
        rect m1 [expr {$x1 - $ms}] [expr {$y1 - $me}] [expr {$x2 + $ms}] [expr {$y2 + $me}]
    }
    rect mcon $x1 $y1 $x2 $y2
}

proc pump_stage::tap_ring {contact diff x1 y1 x2 y2} {
    # Close a ring of tap bars
    namespace upvar ::layout cut cut
    set h [expr {[dict get $cut licon] / 2.0}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    tap_bar $contact $diff [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# Kit devices

proc pump_stage::mos {top gencell gate_layer diff_layer contact_layer args} {
    # Generate and measure a transistor
    namespace upvar ::layout cut cut
    set c [magic::gencell_makecell sky130::$gencell {*}$args]
    set nf [dict get $args nf]
    set l [dict get $args l]
    set bb [cell_bbox $c]
    lassign $bb bx1 by1 bx2 by2
    set gate [select_bbox $c $gate_layer $bx1 $by1 $bx2 $by2]
    set con [select_bbox $c $contact_layer $bx1 $by1 $bx2 $by2]
    if {[llength $gate] != 4 || [llength $con] != 4} { error "$gencell: the kit's generator drew no gate or contacts" }
    lassign $gate gx1 gy1 gx2 gy2
    lassign $con cx1 cy1 cx2 cy2
    set active [select_bbox $c "$gate_layer,$diff_layer,$contact_layer" $bx1 $by1 $bx2 $by2]

    # Find the columns and gates
    set half [expr {[dict get $cut licon] / 2.0}]
    set pitch [expr {($cx2 - $cx1 - 2 * $half) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$cx1 + $half + $i * $pitch}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$gx1 + $l / 2.0 + $i * $pitch}] }
    # Stop if the generator's fingers are off the contact pitch, because every column and gate
    # position above assumes that pitch.
    if {abs(($gx2 - $gx1) - (($nf - 1) * $pitch + $l)) > 0.006} { error "$gencell: fingers are not where expected" }

    # Check the diffusion against the schematic's junctions
    # The schematic writer takes every source and drain region as sd_extent_um wide, outside the
    # outer gates and between two fingers alike. Drawn figures sit on the 5 nm grid, so 0.1 nm
    # only absorbs the rounding of Magic's units.
    variable extent
    lassign $active ax1 ay1 ax2 ay2
    set drawn [list [expr {$gx1 - $ax1}] [expr {$ax2 - $gx2}]]
    if {$nf > 1} { lappend drawn [expr {$pitch - $l}] }
    foreach d $drawn {
        if {abs($d - $extent) > 1e-4} {
            error "$gencell: source/drain diffusion drawn [join [lmap v $drawn { format %.3f $v }] {, }] um\
                past the gate, not the sd_extent_um = $extent of tool/kits/sky130.tcl that the schematic\
                gives its junctions"
        }
    }

    # Measure the column and pad metal
    set s0 [lindex $strips 0]
    set sy [select_bbox $c m1 [expr {$s0 - 0.01}] $by1 [expr {$s0 + 0.01}] $by2]
    set g0 [lindex $gates 0]
    set py [select_bbox $c m1 [expr {$g0 - 0.01}] $by1 [expr {$g0 + 0.01}] $by2]
    set pyc [expr {([lindex $py 1] + [lindex $py 3]) / 2.0}]
    set px [select_bbox $c m1 [expr {$g0 - $pitch / 2.0}] [expr {$pyc - 0.01}] [expr {$g0 + $pitch / 2.0}] [expr {$pyc + 0.01}]]
    edit $top
    return [dict create cell $c bbox $bb active $active strips $strips gates $gates \
        strip_y [list [lindex $sy 1] [lindex $sy 3]] \
        pad [list [lindex $py 1] [lindex $py 3] [expr {([lindex $px 2] - [lindex $px 0]) / 2.0}]]]
}

proc pump_stage::within_kit {device w l} {
    # Check against the generator's limits
    set limits [sky130::${device}_defaults]
    foreach {key value} [list w $w l $l] {
        if {[dict exists $limits ${key}min] && $value < [dict get $limits ${key}min] - 1e-9} {
            error "$device: $key = $value is below the kit's [dict get $limits ${key}min]"
        }
        if {[dict exists $limits ${key}max] && $value > [dict get $limits ${key}max] + 1e-9} {
            error "$device: $key = $value is above the kit's [dict get $limits ${key}max] for one unit"
        }
    }
}

proc pump_stage::place {dev ox oy} {
    # Place and shift the measurements
    lassign [dict get $dev bbox] bx1 by1
    box position [um [expr {$ox + $bx1}]] [um [expr {$oy + $by1}]]
    getcell [dict get $dev cell]
    set moved $dev
    lassign [dict get $dev active] a1 a2 a3 a4
    dict set moved active [list [expr {$a1 + $ox}] [expr {$a2 + $oy}] [expr {$a3 + $ox}] [expr {$a4 + $oy}]]
    dict set moved strips [lmap x [dict get $dev strips] { expr {$x + $ox} }]
    dict set moved gates [lmap x [dict get $dev gates] { expr {$x + $ox} }]
    lassign [dict get $dev strip_y] s1 s2
    dict set moved strip_y [list [expr {$s1 + $oy}] [expr {$s2 + $oy}]]
    lassign [dict get $dev pad] p1 p2 ph
    dict set moved pad [list [expr {$p1 + $oy}] [expr {$p2 + $oy}] $ph]
    return $moved
}

proc pump_stage::origin_for {dev x_left y_bottom} {
    # Align the active area's corner
    lassign [dict get $dev active] a1 a2
    return [list [grid [expr {$x_left - $a1}]] [grid [expr {$y_bottom - $a2}]]]
}

proc pump_stage::width {dev} {
    lassign [dict get $dev active] a1 a2 a3 a4
    return [expr {$a3 - $a1}]
}

# Wiring helpers

proc pump_stage::strip_to {dev i y} {
    # Extend a column to y
    namespace upvar ::layout half half
    set x [lindex [dict get $dev strips] $i]
    lassign [dict get $dev strip_y] s1 s2
    set hw [dict get $half strip]
    rect m1 [expr {$x - $hw}] [expr {min($y, $s1)}] [expr {$x + $hw}] [expr {max($y, $s2)}]
    return $x
}

proc pump_stage::pad_to {dev y} {
    # Join the gate pads, extend to y
    lassign [dict get $dev pad] p1 p2 ph
    set gates [dict get $dev gates]
    rect m1 [expr {[lindex $gates 0] - $ph}] $p1 [expr {[lindex $gates end] + $ph}] $p2
    set x [lindex $gates 0]
    rect m1 [expr {$x - $ph}] [expr {min($y, $p1)}] [expr {$x + $ph}] [expr {max($y, $p2)}]
    return $x
}

proc pump_stage::bus {y x1 x2} {
    # Draw a via1-high met2 bus
    namespace upvar ::layout half half
    set h [dict get $half v1_m2_y]
    rect m2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Stage

proc pump_stage::draw {sizes} {
    variable cell
    variable rule
    namespace upvar ::layout cut cut
    namespace upvar ::layout half half
    foreach key [dict keys $sizes] { set $key [dict get $sizes $key] }
    foreach key [dict keys $rule] { set $key [dict get $rule $key] }
    foreach key [dict keys $half] { set $key [dict get $half $key] }

    # Check the sizes
    if {![string is integer -strict $ms_nf] || $ms_nf < 1} { error "ms_nf = $ms_nf is no finger count" }
    # Refuse an even finger count, because MS's columns put PREV (the schematic's drain) on both
    # outer regions, where the kit's formulas that the schematic writer uses give the drain nf/2.
    if {$ms_nf % 2 == 0} { error "ms_nf = $ms_nf: an even MS would put nf/2 + 1 regions on PREV, where the schematic's ad counts nf/2" }
    # The generator takes the width of one finger, which must stay on the grid.
    set ms_fw [grid [expr {double($ms_w) / $ms_nf}]]
    if {abs($ms_fw * $ms_nf - $ms_w) > 1e-6} { error "ms_w / ms_nf = [expr {double($ms_w) / $ms_nf}] is off the 5 nm grid" }

    within_kit sky130_fd_pr__nfet_g5v0d10v5 $ms_fw $ms_l
    within_kit sky130_fd_pr__nfet_g5v0d10v5 $mn_w $mn_l
    within_kit sky130_fd_pr__pfet_g5v0d10v5 $mp_w $mp_l
    within_kit sky130_fd_pr__nfet_05v0_nvt $md_w $md_l
    within_kit sky130_fd_pr__nfet_g5v0d10v5 $sel_w $sel_l
    within_kit sky130_fd_pr__pfet_g5v0d10v5 $sel_w $sel_l
    within_kit sky130_fd_pr__cap_mim_m3_1 $cap_w $cap_l
    if {$cap_units ni {1 2}} { error "cap_units = $cap_units: the stage draws one or two capacitor units" }

    # Generate the devices and capacitor
    # Each transistor has gate contacts on one side only, so that its columns can run to the buses
    # on the other. The guard ring is left off, because the stage draws its own wells and taps.
    edit $cell
    set ms [mos $cell sky130_fd_pr__nfet_g5v0d10v5 mvnfet mvndiff mvndc w $ms_fw l $ms_l nf $ms_nf m 1 guard 0 topc 1 botc 0]
    set mn [mos $cell sky130_fd_pr__nfet_g5v0d10v5 mvnfet mvndiff mvndc w $mn_w l $mn_l nf 1 m 1 guard 0 topc 0 botc 1]
    set mp [mos $cell sky130_fd_pr__pfet_g5v0d10v5 mvpfet mvpdiff mvpdc w $mp_w l $mp_l nf 1 m 1 guard 0 topc 0 botc 1]
    set md [mos $cell sky130_fd_pr__nfet_05v0_nvt mvnnfet mvndiff mvndc w $md_w l $md_l nf 1 m 1 guard 0 topc 1 botc 0]
    set mwa [mos $cell sky130_fd_pr__nfet_g5v0d10v5 mvnfet mvndiff mvndc w $sel_w l $sel_l nf 1 m 1 guard 0 topc 0 botc 1]
    set mwb [mos $cell sky130_fd_pr__nfet_g5v0d10v5 mvnfet mvndiff mvndc w $sel_w l $sel_l nf 1 m 1 guard 0 topc 1 botc 0]
    set mwc [mos $cell sky130_fd_pr__pfet_g5v0d10v5 mvpfet mvpdiff mvpdc w $sel_w l $sel_l nf 1 m 1 guard 0 topc 0 botc 1]
    set mwd [mos $cell sky130_fd_pr__pfet_g5v0d10v5 mvpfet mvpdiff mvpdc w $sel_w l $sel_l nf 1 m 1 guard 0 topc 1 botc 0]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
    set cap_bb [cell_bbox $cap]
    set capm [select_bbox $cap mimcap {*}$cap_bb]
    set cap_m3 [select_bbox $cap m3 {*}$cap_bb]
    set plate [select_bbox $cap m4 {*}$capm]  ;# top plate only
    edit $cell

    # Size the n-tap ring
    set tap_half [expr {[dict get $cut licon] / 2.0 + $tap_licon}]   ;# half a tap bar's diffusion
    set ring_mid [expr {($dnwell_ring_in - $dnwell_ring_out) / 2.0}] ;# tap centre, inside the dnwell edge
    set ring_m1 [expr {$ring_mid + $strip}]       ;# inner met1 edge, from the dnwell edge
    if {$dnwell_ring_out + $ring_mid - $tap_half < $nwell_ntap} { error "the n-well ring is too narrow for its taps" }

    # Plan the edge ring
    set edge_tap [expr {2 * $tap_half}]           ;# edge ring diffusion width
    set edge_in [grid [expr {max($hvi_grow, ($hvi_width - $edge_tap) / 2.0)}]]
    set edge [expr {$edge_in + $edge_tap}]        ;# inner edge of its diffusion

    # Keep the island's met2 half of met2.2 from the bottom edge, so that an abutted neighbour
    # gets the other half.
    set island_y [expr {$m2_space / 2.0 + $v2_m2_y}]
    set capm_bottom [grid_up [expr {$island_y + $v2_m3_y + $capm_m3}]]

    # Plan the deep n-well vertically
    set Y0 [grid [expr {max($edge + $nwell_ptap - ($ring_mid - $tap_half), $edge + $ptap_nwell + $dnwell_ring_out)}]]
    set y_node [expr {$Y0 + $ring_m1 + $m1_space + $v1_m1_y}]      ;# via1 met1 clear of the ring
    set y_prev [expr {$y_node + 2 * $v1_m2_y + $m2_space}]         ;# just above NODE
    set y_act [expr {$Y0 + $dnwell_ring_in + $ndiff_nwell}]        ;# every device's active bottom

    # Plan the block left to right
    # The p-well holds MS, MWA, the PW tap, MWB and MN, and the n-well band MP, MWC and MWD.
    set md_x [expr {$edge + $ndiff_ptap}]
    set X0 [grid [expr {max($md_x + [width $md] + $ndiff_nwell + $dnwell_ring_out, $edge + $nwell_ptap - ($ring_mid - $tap_half))}]]
    set ms_x [expr {$X0 + $dnwell_ring_in + $ndiff_nwell}]
    set mwa_x [expr {$ms_x + [width $ms] + $mvdiff_space}]
    set tap_x [expr {$mwa_x + [width $mwa] + $ndiff_ptap + $tap_half}]   ;# p-well tap centre
    set mwb_x [expr {$tap_x + $tap_half + $ndiff_ptap}]
    set mn_x [expr {$mwb_x + [width $mwb] + $mvdiff_space}]
    set hole_x2 [expr {max($mn_x + [width $mn] + $ndiff_nwell, $X0 + $dnwell_ring_in + $mvnwell_space)}] ;# p-well hole right edge
    set mp_x [expr {$hole_x2 + $nwell_pdiff}]
    set mwc_x [expr {$mp_x + [width $mp] + $mvdiff_space}]
    set mwd_x [expr {$mwc_x + [width $mwc] + $mvdiff_space}]
    set X1 [grid [expr {$mwd_x + [width $mwd] + $diff_tap + $tap_half + $ring_mid}]]

    # Place the devices
    set ms [place $ms {*}[origin_for $ms $ms_x $y_act]]
    set mwa [place $mwa {*}[origin_for $mwa $mwa_x $y_act]]
    set mwb [place $mwb {*}[origin_for $mwb $mwb_x $y_act]]
    set mn [place $mn {*}[origin_for $mn $mn_x $y_act]]
    set mp [place $mp {*}[origin_for $mp $mp_x $y_act]]
    set mwc [place $mwc {*}[origin_for $mwc $mwc_x $y_act]]
    set mwd [place $mwd {*}[origin_for $mwd $mwd_x $y_act]]
    set md [place $md {*}[origin_for $md $md_x $y_act]]

    # Find the block's top
    set y_gate [expr {([lindex [dict get $ms pad] 0] + [lindex [dict get $ms pad] 1]) / 2.0}]
    set top_act [expr {max([lindex [dict get $ms active] 3], [lindex [dict get $mn active] 3], [lindex [dict get $md active] 3])}]
    set mp_top [lindex [dict get $mp active] 3]
    set Y1 [grid_up [expr {max($top_act + $ndiff_nwell + $dnwell_ring_in, $y_gate + $v1_m1_y + $m1_space + $ring_m1,
                           $mp_top + $diff_tap + $tap_half + $ring_mid, $mp_top + $m1_space + $ring_m1,
                           $Y0 + 2 * $dnwell_ring_in + $mvnwell_space)}]]

    # Draw the deep n-well and rings. The n-well band on the right is widened to hold MP.
    rect dnwell $X0 $Y0 $X1 $Y1
    set hx1 [expr {$X0 + $dnwell_ring_in}]
    set hy1 [expr {$Y0 + $dnwell_ring_in}]
    set hy2 [expr {$Y1 - $dnwell_ring_in}]
    rect nwell [expr {$X0 - $dnwell_ring_out}] [expr {$Y0 - $dnwell_ring_out}] $hx1 [expr {$Y1 + $dnwell_ring_out}]
    rect nwell $hx1 [expr {$Y0 - $dnwell_ring_out}] [expr {$X1 + $dnwell_ring_out}] $hy1
    rect nwell $hx1 $hy2 [expr {$X1 + $dnwell_ring_out}] [expr {$Y1 + $dnwell_ring_out}]
    rect nwell $hole_x2 $hy1 [expr {$X1 + $dnwell_ring_out}] $hy2
    tap_ring mvnsc mvnsd [expr {$X0 + $ring_mid}] [expr {$Y0 + $ring_mid}] [expr {$X1 - $ring_mid}] [expr {$Y1 - $ring_mid}]

    # Draw the p-well tap column
    lassign [dict get $ms active] a1 a2 a3 a4
    set h [expr {[dict get $cut licon] / 2.0}]
    tap_bar mvpsc mvpsd [expr {$tap_x - $h}] [expr {$a2 + $tap_licon}] [expr {$tap_x + $h}] [expr {$a4 - $tap_licon}]

    # Wire MS. Its columns alternate between PREV and NODE, ending in PREV beside the tap.
    set node_x {}
    set prev_x {}
    set gate_x {}
    set nf [llength [dict get $ms gates]]
    for {set i 0} {$i <= $nf} {incr i} {
        if {($nf - $i) % 2 == 0} {
            lappend prev_x [strip_to $ms $i $y_prev]
        } else {
            lappend node_x [strip_to $ms $i $y_node]
        }
    }
    lappend gate_x [pad_to $ms $y_gate]

    # Wire MN
    # The PREV jumper from MS to MN runs in met2 over the selectors and the PW tap, at the middle
    # of the height that both columns share, because at a taller MN's middle it would miss MS. It
    # must also clear the PREV via below, and a short MN's column is extended up to it.
    lassign [dict get $ms strip_y] s1 s2
    lassign [dict get $mn strip_y] n1 n2
    set y_jump [expr {max((max($s1, $n1) + min($s2, $n2)) / 2.0, $y_prev + 2 * $v1_m2_y + $m2_space)}]
    if {$y_jump + $v1_m1_y > $s2} { error "MS (w = $ms_fw a finger) is too narrow for the PREV jumper to land on it" }
    set jump_x [list [lindex $prev_x end] [strip_to $mn 0 [expr {$y_jump + $v1_m1_y}]]]
    lappend gate_x [strip_to $mn 1 [expr {$y_gate + $v1_m1_y}]]
    lappend node_x [pad_to $mn $y_node]

    # Wire the p-well selectors
    # MWA (PREV, gate NODE, PW) has its gate contact below and MWB (PW, gate PREV, NODE) above, so
    # that each reaches its nets without crossing the other's. Both sources join the PW tap in met1.
    lassign [dict get $mwa active] w1 w2 w3 w4
    set y_pw [expr {($w2 + $w4) / 2.0}]
    if {$y_jump < [lindex [dict get $mwb pad] 0]} { error "the selectors (w = $sel_w) reach above the PREV jumper" }
    lappend node_x [pad_to $mwa $y_node]
    lappend jump_x [strip_to $mwa 0 [expr {$y_jump + $v1_m1_y}]]
    rect m1 [lindex [dict get $mwa strips] 1] [expr {$y_pw - $strip}] $tap_x [expr {$y_pw + $strip}]
    lappend jump_x [pad_to $mwb $y_jump]
    rect m1 $tap_x [expr {$y_pw - $strip}] [lindex [dict get $mwb strips] 0] [expr {$y_pw + $strip}]
    lappend node_x [strip_to $mwb 1 $y_node]

    # Wire MP
    lappend gate_x [strip_to $mp 0 [expr {$y_gate + $v1_m1_y}]]
    lassign [dict get $mp active] p1 p2 p3 p4
    set y_next [expr {($p2 + $p4) / 2.0}]
    set ring_x [expr {$X1 - $ring_mid}]
    set next_x [list [lindex [dict get $mp strips] 1]]
    lappend node_x [pad_to $mp $y_node]

    # Wire the n-well selectors
    # MWC (NEXT, gate NODE, NW) has its gate contact below and MWD (NW, gate NEXT, NODE) above.
    # Their NW columns run to the ring's top and bottom bars.
    if {$y_next < [lindex [dict get $mwd pad] 0]} { error "the selectors (w = $sel_w) reach above the NEXT bus" }
    lappend node_x [pad_to $mwc $y_node]
    lappend next_x [strip_to $mwc 0 [expr {$y_next + $v1_m1_y}]]
    strip_to $mwc 1 [expr {$Y1 - $ring_mid}]
    lappend next_x [pad_to $mwd $y_next]
    strip_to $mwd 0 [expr {$Y0 + $ring_mid}]
    lappend node_x [strip_to $mwd 1 $y_node]

    # Wire MD as a diode on PREV
    lassign [dict get $md pad] q1 q2 qh
    set dx [lindex [dict get $md strips] 0]
    rect m1 [expr {$dx - $strip}] [lindex [dict get $md strip_y] 1] [expr {[lindex [dict get $md gates] 0] - $qh}] $q2
    lappend prev_x [strip_to $md 0 $y_prev]
    lappend node_x [strip_to $md 1 $y_node]

    # Place the capacitor units and outline
    # The first unit covers the devices, so they are wired in li, met1 and met2 only. A second
    # unit is placed to its right with the bottom plates' met3 abutting. The outline grows beyond
    # the capacitors where the deep n-well block and edge ring need room.
    lassign $cap_bb cb1 cb2 cb3 cb4
    lassign $capm cm1 cm2 cm3 cm4
    lassign $cap_m3 m31 m32 m33 m34
    set cap_pitch [grid [expr {$m33 - $m31}]]
    set cap_oy [grid [expr {$capm_bottom - $cm2}]]
    set cap_oxs {}
    for {set k 0} {$k < $cap_units} {incr k} {
        set ox [grid [expr {$k * $cap_pitch - $m31}]]
        box position [um [expr {$ox + $cb1}]] [um [expr {$cap_oy + $cb2}]]
        getcell $cap
        lappend cap_oxs $ox
    }
    set cap_ox [lindex $cap_oxs 0]
    set clear [expr {max($dnwell_ring_out + $ptap_nwell, $nwell_ptap + $tap_half - $ring_mid) + $edge}]
    set W [grid [expr {max([lindex $cap_oxs end] + $m33, $X1 + $clear)}]]
    set H [grid [expr {max($cap_oy + $m34, $Y1 + $clear)}]]

    # Draw the VSS edge ring
    set e [expr {$edge_in + $tap_half}]
    tap_ring mvpsc mvpsd $e $e [expr {$W - $e}] [expr {$H - $e}]

    # Draw the met2 buses
    foreach x $node_x { via via1 $x $y_node }
    foreach x $prev_x { via via1 $x $y_prev }
    foreach x $gate_x { via via1 $x $y_gate }
    bus $y_node 0 $W
    set v1 [expr {[dict get $cut via1] / 2.0}]
    bus $y_prev 0 [expr {[tcl::mathfunc::max {*}$prev_x] + $v1}]
    bus $y_gate [expr {[tcl::mathfunc::min {*}$gate_x] - $v1}] [expr {[tcl::mathfunc::max {*}$gate_x] + $v1}]
    foreach x $jump_x { via via1 $x $y_jump }
    bus $y_jump [expr {[tcl::mathfunc::min {*}$jump_x] - $v1}] [expr {[tcl::mathfunc::max {*}$jump_x] + $v1}]

    # Route NEXT to the edge
    foreach x $next_x { via via1 $x $y_next }
    bus $y_next [expr {[tcl::mathfunc::min {*}$next_x] - $v1}] $W

    # Lift NODE to each top plate
    # The via2 and via3 sit on a met3 island below each MIM, with the via3 under the top plate.
    # The second unit's island repeats the first's one pitch to the right.
    set step [expr {$v2_m3_x + $v3_m3_x}]         ;# via2 and via3 met3 abutting
    lassign $plate t1 t2 t3 t4
    set v2 [expr {[dict get $cut via2] / 2.0}]
    set xv3_first [expr {min(max([lindex $node_x 0] + $step, $cap_ox + $t1 + $v3_m4), $cap_ox + $t3 - $v3_m4)}]
    foreach ox $cap_oxs {
        set shift [expr {$ox - $cap_ox}]
        set xi [expr {[lindex $node_x 0] + $shift}]
        set xv3 [expr {$xv3_first + $shift}]
        set xv2 [expr {$xv3 - $step}]
        rect m2 [expr {$xi - $v1}] [expr {$island_y - $v2_m2_y}] [expr {$xi + $v1}] $y_node
        rect m2 [expr {min($xi - $v1, $xv2 - $v2)}] [expr {$island_y - $v2_m2_y}] [expr {max($xi + $v1, $xv2 + $v2)}] [expr {$island_y + $v2_m2_y}]
        via via2 $xv2 $island_y
        via via3 $xv3 $island_y
        rect m3 [expr {$xv2 - $v2_m3_x}] [expr {$island_y - $v2_m3_y}] [expr {$xv3 + $v3_m3_x}] [expr {$island_y + $v2_m3_y}]
        # Run met4 up into the plate
        rect m4 [expr {$xv3 - $v3_m4}] [expr {$island_y - $v3_m4}] [expr {$xv3 + $v3_m4}] [expr {$cap_oy + $t2 + 2 * $v3_m4}]
    }

    # Label the ports, GATE and the wells
    # Each label sits on a patch of its own metal drawn in this cell. The ports are numbered in
    # the symbol's pin order (PREV NODE NEXT CLK VSS).
    set tag 0.2
    set ports [list \
        PREV metal2 [list 0 [expr {$y_prev - $v1_m2_y}] $tag [expr {$y_prev + $v1_m2_y}]] \
        NODE metal2 [list [expr {$W - $tag}] [expr {$y_node - $v1_m2_y}] $W [expr {$y_node + $v1_m2_y}]] \
        NEXT metal2 [list [expr {$W - $tag}] [expr {$y_next - $v1_m2_y}] $W [expr {$y_next + $v1_m2_y}]] \
        CLK  metal3 [list [expr {$cap_ox + $cm3 + $tag}] [expr {$cap_oy - $tag}] [expr {$cap_ox + $cm3 + 2 * $tag}] [expr {$cap_oy + $tag}]] \
        VSS  metal1 [list [expr {$e - $strip}] [expr {$H / 2.0 - $tag}] [expr {$e + $strip}] [expr {$H / 2.0 + $tag}]] \
    ]
    set index 0
    foreach {name layer xy} $ports {
        incr index
        rect $layer {*}$xy
        setbox {*}$xy
        label $name c $layer
        port make $index
    }
    set gx [expr {([lindex $gate_x 0] + [lindex $gate_x end]) / 2.0}]
    setbox [expr {$gx - $tag}] [expr {$y_gate - $v1_m2_y}] [expr {$gx + $tag}] [expr {$y_gate + $v1_m2_y}]
    label GATE c metal2
    set ty [expr {($a2 + $a4) / 2.0}]
    setbox [expr {$tap_x - $strip}] [expr {$ty - $tag}] [expr {$tap_x + $strip}] [expr {$ty + $tag}]
    label PW c metal1
    set ny [expr {($Y0 + $Y1) / 2.0}]
    setbox [expr {$ring_x - $strip}] [expr {$ny - $tag}] [expr {$ring_x + $strip}] [expr {$ny + $tag}]
    label NW c metal1

    # Return the outline and the wells
    # PW is the p-well hole in the deep n-well, and DNW the deep n-well with its n-well ring, as
    # seen from the substrate.
    set wells [dict create \
        pw [list $hx1 $hy1 $hole_x2 $hy2] \
        dnw [list [expr {$X0 - $dnwell_ring_out}] [expr {$Y0 - $dnwell_ring_out}] \
            [expr {$X1 + $dnwell_ring_out}] [expr {$Y1 + $dnwell_ring_out}]]]
    return [list $W $H $wells]
}

proc pump_stage::main {} {
    variable cell
    variable extent
    set sizes [read_sizes]
    set extent [read_extent]
    set out [file join build layout]
    file mkdir $out

    # Delete the old GDS and wells first, so that a failed run leaves no stale drawing to be checked.
    file delete -force [file join $out $cell.gds] [file join $out $cell.wells.spice]

    # Draw the stage
    lassign [draw $sizes] W H wells

    # Flatten before writing, so that Magic derives HVI over the whole stage at once. Per cell, the
    # kit cells' HVI and the stage's disagree at their borders and can leave hvi.2a gaps.
    foreach inst [cellname list childinst $cell] { flatten -doinplace $inst }
    gds write [file join $out $cell.gds]
    puts [format "%s: width_um = %.3f height_um = %.3f area_um2 = %.1f" $cell $W $H [expr {$W * $H}]]

    # Write the wells for the benches' junction diodes
    set params [well_params $wells]
    write_wells [file join $out $cell.wells.spice] $params
    puts "$cell: wells [join [lmap {k v} $params { format "%s = %.4e" $k $v }] {, }]"
}

# Wells

proc pump_stage::measure_wells {wells} {
    # Measure the wells as drawn and check them against the planned outlines
    variable cell
    lassign [dict get $wells dnw] x1 y1 x2 y2
    set window [list [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]
    if {![painted $cell nwell {*}$window]} { error "wells: no n-well round the deep n-well" }
    set ring [select_bbox $cell nwell {*}$window]
    foreach got $ring want [list $x1 $y1 $x2 $y2] {
        if {abs($got - $want) > 1e-6} { error "wells: the n-well ring is drawn at {$ring}, not {$x1 $y1 $x2 $y2}" }
    }
    lassign [dict get $wells pw] p1 p2 p3 p4
    if {![painted $cell dnwell $p1 $p2 $p3 $p4]} { error "wells: no deep n-well under the p-well {$p1 $p2 $p3 $p4}" }
    set deep [select_bbox $cell dnwell $x1 $y1 $x2 $y2]
    if {[lindex $deep 0] > $p1 || [lindex $deep 1] > $p2 || [lindex $deep 2] < $p3 || [lindex $deep 3] < $p4} {
        error "wells: the deep n-well {$deep} does not hold the p-well {$p1 $p2 $p3 $p4}"
    }

    # Require the hole to be free of n-well, with n-well along each side
    if {[painted $cell nwell [expr {$p1 + 0.005}] [expr {$p2 + 0.005}] [expr {$p3 - 0.005}] [expr {$p4 - 0.005}]]} {
        error "wells: n-well is drawn inside the p-well {$p1 $p2 $p3 $p4}"
    }
    foreach side [list [list [expr {$p1 - 0.01}] $p2 $p1 $p4] [list $p3 $p2 [expr {$p3 + 0.01}] $p4] \
                       [list $p1 [expr {$p2 - 0.01}] $p3 $p2] [list $p1 $p4 $p3 [expr {$p4 + 0.01}]]] {
        set b [select_bbox $cell nwell {*}$side]
        if {![painted $cell nwell {*}$side] || ([lindex $b 2] - [lindex $b 0]) * ([lindex $b 3] - [lindex $b 1]) <
            0.99 * ([lindex $side 2] - [lindex $side 0]) * ([lindex $side 3] - [lindex $side 1])} {
            error "wells: the p-well {$p1 $p2 $p3 $p4} is not closed by n-well along {$side}"
        }
    }
    return [dict create pw [list $p1 $p2 $p3 $p4] dnw $ring]
}

proc pump_stage::well_params {wells} {
    # Convert the measured rectangles to SPICE units (m2 and m)
    set out {}
    dict for {name box} [measure_wells $wells] {
        lassign $box x1 y1 x2 y2
        set w [expr {$x2 - $x1}]
        set h [expr {$y2 - $y1}]
        lappend out ${name}_area [expr {$w * $h * 1e-12}] ${name}_perim [expr {2 * ($w + $h) * 1e-6}]
    }
    return $out
}

proc pump_stage::write_wells {path params} {
    variable cell
    set f [open $path w]
    puts $f "* generated by layout/pump_stage.tcl from the drawn wells of $cell; do not edit"
    puts $f "* PW is the p-well inside the deep n-well, DNW the deep n-well with its n-well ring"
    puts $f "* against the substrate. Areas in m2, perimeters in m."
    puts $f ".param [join [lmap {k v} $params { format %s=%.6e $k $v }] { }]"
    close $f
}

# Exit with status 1 on any error, because magic -dnull exits 0 after a script error.
if {[catch {pump_stage::main} err]} {
    puts stderr "pump_stage: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: DONE pump_stage"
quit -noprompt
