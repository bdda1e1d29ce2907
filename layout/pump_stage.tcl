# pump_stage.tcl: draws one charge-transfer stage of vpp_pump on sky130A in Magic 8.3.
# usage: layout/run_magic.sh layout/pump_stage.tcl pump_stage   (from the project's root)
# Writes build/layout/pump_stage.gds; sizes come from design/vpp_pump.params.
#
# Floorplan: the MIM capacitor (met3 = CLK, met4 = NODE) covers the cell, and the devices sit under
# it, wired in li, met1 and met2 only (the cell grows where they need more room than the capacitor).
# A deep n-well, tied to NEXT by an n-tap ring, holds MS and MN in its isolated p-well (tapped to
# PREV) and MP in its widened right-hand n-well band. MD sits in the substrate to the left. An MV
# p-tap ring on the cell's edge ties the substrate to VSS. Met2 buses: NODE and PREV below the
# devices, GATE above them, NEXT from the ring to the right edge. NODE climbs to the capacitor's top
# plate through a via2/via3 island below the capacitor.

namespace eval pump_stage {
    variable cell pump_stage
    variable keys {cap_w cap_l ms_w ms_l ms_nf mn_w mn_l mp_w mp_l md_w md_l}

    # Layout rules used here (um), with the rule's name in the sky130 manual or Magic's deck.
    variable rule [dict create]
    dict set rule dnwell_ring_out 0.40  ;# nwell.5a: the n-well ring reaches this far outside the deep n-well
    dict set rule dnwell_ring_in  1.03  ;# nwell.6: and this far inside it (the p-well hole's enclosure)
    dict set rule nwell_ntap      0.33  ;# diff/tap.19: n-well enclosure of an MV n-tap
    dict set rule nwell_pdiff     0.33  ;# diff/tap.17: n-well enclosure of MV p-diffusion
    dict set rule ndiff_nwell     0.34  ;# diff/tap.9: MV n-diffusion to n-well
    dict set rule mvnwell_space   2.00  ;# nwell.8 (Magic): HV n-well to HV n-well, across the p-well hole too
    dict set rule ptap_nwell      0.13  ;# diff/tap.11: p-tap to n-well
    dict set rule ndiff_ptap      0.37  ;# diff/tap.15b: MV n-diffusion to MV p-tap
    dict set rule nwell_ptap      0.76  ;# diff/tap.20: MV n-tap or p-diffusion in n-well to p-tap
    dict set rule diff_tap        0.27  ;# diff/tap.3: MV diffusion to MV tap
    dict set rule tap_licon       0.12  ;# licon.7: tap enclosure of licon (one direction; taken all round)
    dict set rule li_licon        0.08  ;# li.5: li overlap of licon at its ends
    dict set rule m1_mcon_side    0.03  ;# met1.4: met1 enclosure of mcon
    dict set rule m1_mcon_end     0.06  ;# met1.5: met1 enclosure of mcon in one direction
    dict set rule m1_space        0.14  ;# met1.2
    dict set rule m2_space        0.14  ;# met2.2
    dict set rule capm_m3         1.34  ;# capm.11 (Magic): other met3 to the MIM (KLayout capm.2b_a: 1.2 to the MIM grown by 0.14)
    dict set rule hvi_grow        0.185 ;# Magic's GDS output: HVI this far round MV diffusion,
    dict set rule hvi_width       0.84  ;# and a narrow MV tap's HVI this wide (CNTM); the edge ring keeps both inside the outline

    # Magic's drawn cuts (the smallest that the kit's sky130::viaN_draw procs accept), and half the
    # extent of the metal that those procs and the kit's transistor generator paint round them.
    variable cut [dict create licon 0.17 via1 0.26 via2 0.28 via3 0.32]
    variable half [dict create]
    dict set half strip   0.115 ;# a source/drain column's met1: licon/2 + met1.4
    dict set half v1_m1_y 0.13  ;# via1_draw: met1 as tall as the cut
    dict set half v1_m2_y 0.18  ;# via1_draw: met2 0.05 beyond the cut above and below
    dict set half v2_m2_y 0.19  ;# via2_draw: met2 0.05 beyond the cut above and below
    dict set half v2_m3_x 0.19  ;# via2_draw: met3 0.05 beyond the cut left and right
    dict set half v2_m3_y 0.165 ;# and 0.025 above and below
    dict set half v3_m3_x 0.21  ;# via3_draw: met3 0.05 beyond the cut left and right
    dict set half v3_m4   0.165 ;# via3_draw: met4 0.005 round the cut
}

# --- inputs ---------------------------------------------------------------------------------

proc pump_stage::params_file {} {
    # The script's folder's sibling design/, else design/ under the working directory.
    set here [file dirname [file normalize [info script]]]
    foreach path [list [file join $here .. design vpp_pump.params] [file join design vpp_pump.params]] {
        if {[file readable $path]} { return [file normalize $path] }
    }
    error "no readable design/vpp_pump.params beside [info script] or under [pwd]"
}

proc pump_stage::read_sizes {} {
    variable cell
    variable keys
    set path [params_file]
    set f [open $path]
    set text [read $f]
    close $f
    # Comment lines are not part of the dict.
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict get $body $cell} sizes]} { error "$path has no entry $cell" }
    foreach key $keys {
        if {![dict exists $sizes $key]} { error "$path: $cell has no $key" }
        if {![string is double -strict [dict get $sizes $key]]} { error "$path: $cell $key is no number" }
    }
    return $sizes
}

# --- drawing helpers (microns in, Magic's internal units kept as the session's units) ------

proc pump_stage::grid {v} {
    # The kit's 5 nm grid.
    return [expr {round($v / 0.005) * 0.005}]
}

proc pump_stage::grid_up {v} {
    return [expr {ceil($v / 0.005 - 1e-6) * 0.005}]
}

proc pump_stage::um {v} {
    return "[format %.3f [grid $v]]um"
}

proc pump_stage::setbox {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc pump_stage::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc pump_stage::via {kind x y} {
    # One cut centred on (x, y), drawn by the kit's own procedure with its metal enclosures.
    variable cut
    set h [expr {[dict get $cut $kind] / 2.0}]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::${kind}_draw
}

proc pump_stage::tap_bar {contact diff x1 y1 x2 y2} {
    # A row of tap contacts on the rectangle (one contact wide), with its diffusion, li, mcon
    # and met1. A horizontal bar when wider than tall.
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
    # A closed ring of tap bars whose contact centre lines run on the given rectangle.
    variable cut
    set h [expr {[dict get $cut licon] / 2.0}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    tap_bar $contact $diff [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# --- kit devices ------------------------------------------------------------------------------

proc pump_stage::edit {cellname} {
    # Loads a cell for editing; selecting it moves the box tool into it.
    load $cellname
    select top cell
    select clear
}

proc pump_stage::select_bbox {cellname layers x1 y1 x2 y2} {
    # Bounding box (um, the cell's own coordinates) of the given layers within a window of a cell.
    load $cellname
    select top cell
    setbox $x1 $y1 $x2 $y2
    select clear
    select area $layers
    set b [select bbox]
    select clear
    set out {}
    foreach v $b { lappend out [magic::i2u $v] }
    return $out
}

proc pump_stage::cell_bbox {cellname} {
    load $cellname
    select top cell
    set out {}
    foreach v [box values] { lappend out [magic::i2u $v] }
    select clear
    return $out
}

proc pump_stage::mos {top gencell gate_layer diff_layer contact_layer args} {
    # Makes a transistor with the kit's generator (no guard ring: wells and taps are drawn here)
    # and measures it. Returns a dict: cell, bbox, active {x1 y1 x2 y2}, strips (centres of the
    # source/drain met1 columns, left to right), strip_y {bottom top of their met1}, gates
    # (centres), pad {y1 y2 halfwidth} of the gate contacts' met1.
    variable cut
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
    set half [expr {[dict get $cut licon] / 2.0}]
    set pitch [expr {($cx2 - $cx1 - 2 * $half) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$cx1 + $half + $i * $pitch}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$gx1 + $l / 2.0 + $i * $pitch}] }
    # Finger widths must agree with the contact pitch, or the finger arithmetic above is wrong.
    if {abs(($gx2 - $gx1) - (($nf - 1) * $pitch + $l)) > 0.006} { error "$gencell: fingers are not where expected" }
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
    # Refuses a size outside the kit generator's own limits (its defaults carry them).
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
    # Places a measured device with its own origin at (ox, oy); returns the device shifted there.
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
    # The origin that puts a device's active area's lower left corner at (x_left, y_bottom).
    lassign [dict get $dev active] a1 a2
    return [list [grid [expr {$x_left - $a1}]] [grid [expr {$y_bottom - $a2}]]]
}

proc pump_stage::width {dev} {
    lassign [dict get $dev active] a1 a2 a3 a4
    return [expr {$a3 - $a1}]
}

# --- wiring helpers -------------------------------------------------------------------------------

proc pump_stage::strip_to {dev i y} {
    # Extends source/drain column i in met1 to height y (below or above the device).
    variable half
    set x [lindex [dict get $dev strips] $i]
    lassign [dict get $dev strip_y] s1 s2
    set hw [dict get $half strip]
    rect m1 [expr {$x - $hw}] [expr {min($y, $s1)}] [expr {$x + $hw}] [expr {max($y, $s2)}]
    return $x
}

proc pump_stage::pad_to {dev y} {
    # Joins all gate contacts' met1 and extends it at the first gate's centre to height y.
    lassign [dict get $dev pad] p1 p2 ph
    set gates [dict get $dev gates]
    rect m1 [expr {[lindex $gates 0] - $ph}] $p1 [expr {[lindex $gates end] + $ph}] $p2
    set x [lindex $gates 0]
    rect m1 [expr {$x - $ph}] [expr {min($y, $p1)}] [expr {$x + $ph}] [expr {max($y, $p2)}]
    return $x
}

proc pump_stage::bus {y x1 x2} {
    # A met2 bus as tall as a via1's met2.
    variable half
    set h [dict get $half v1_m2_y]
    rect m2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# --- the stage ------------------------------------------------------------------------------------

proc pump_stage::draw {sizes} {
    variable cell
    variable rule
    variable cut
    variable half
    foreach key [dict keys $sizes] { set $key [dict get $sizes $key] }
    foreach key [dict keys $rule] { set $key [dict get $rule $key] }
    foreach key [dict keys $half] { set $key [dict get $half $key] }

    if {![string is integer -strict $ms_nf] || $ms_nf < 1} { error "ms_nf = $ms_nf is no finger count" }
    # The kit's generator takes the width of one finger.
    set ms_fw [grid [expr {double($ms_w) / $ms_nf}]]
    if {abs($ms_fw * $ms_nf - $ms_w) > 1e-6} { error "ms_w / ms_nf = [expr {double($ms_w) / $ms_nf}] is off the 5 nm grid" }

    within_kit sky130_fd_pr__nfet_g5v0d10v5 $ms_fw $ms_l
    within_kit sky130_fd_pr__nfet_g5v0d10v5 $mn_w $mn_l
    within_kit sky130_fd_pr__pfet_g5v0d10v5 $mp_w $mp_l
    within_kit sky130_fd_pr__nfet_05v0_nvt $md_w $md_l
    within_kit sky130_fd_pr__cap_mim_m3_1 $cap_w $cap_l

    edit $cell
    # Devices, each with its gate contacts on one side only: the other side's columns run to the buses.
    set ms [mos $cell sky130_fd_pr__nfet_g5v0d10v5 mvnfet mvndiff mvndc w $ms_fw l $ms_l nf $ms_nf m 1 guard 0 topc 1 botc 0]
    set mn [mos $cell sky130_fd_pr__nfet_g5v0d10v5 mvnfet mvndiff mvndc w $mn_w l $mn_l nf 1 m 1 guard 0 topc 0 botc 1]
    set mp [mos $cell sky130_fd_pr__pfet_g5v0d10v5 mvpfet mvpdiff mvpdc w $mp_w l $mp_l nf 1 m 1 guard 0 topc 0 botc 1]
    set md [mos $cell sky130_fd_pr__nfet_05v0_nvt mvnnfet mvndiff mvndc w $md_w l $md_l nf 1 m 1 guard 0 topc 1 botc 0]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
    set cap_bb [cell_bbox $cap]
    set capm [select_bbox $cap mimcap {*}$cap_bb]
    set cap_m3 [select_bbox $cap m3 {*}$cap_bb]
    set plate [select_bbox $cap m4 {*}$capm]  ;# the top plate's met4, without the bottom plate's contact
    edit $cell

    set tap_half [expr {[dict get $cut licon] / 2.0 + $tap_licon}]   ;# half the width of a tap bar's diffusion
    set ring_mid [expr {($dnwell_ring_in - $dnwell_ring_out) / 2.0}] ;# ring taps' centre line, inside the dnwell edge
    set ring_m1 [expr {$ring_mid + $strip}]       ;# inner edge of the ring's met1, from the dnwell edge
    if {$dnwell_ring_out + $ring_mid - $tap_half < $nwell_ntap} { error "the n-well ring is too narrow for its taps" }

    # --- VSS substrate ring on the cell's edge, and the NODE island below the capacitor.
    set edge_tap [expr {2 * $tap_half}]           ;# the edge ring's diffusion is this wide
    set edge_in [grid [expr {max($hvi_grow, ($hvi_width - $edge_tap) / 2.0)}]]  ;# HVI and implants stay in the outline
    set edge [expr {$edge_in + $edge_tap}]        ;# inner edge of the edge ring's diffusion
    # The island's met2 keeps half of met2.2 from the bottom edge, for a neighbour's sake.
    set island_y [expr {$m2_space / 2.0 + $v2_m2_y}]
    set capm_bottom [grid_up [expr {$island_y + $v2_m3_y + $capm_m3}]]

    # --- vertical plan of the deep n-well block (Y0 = its bottom edge).
    # The ring's n-tap clears the edge ring's p-tap by nwell_ptap, and its n-well by ptap_nwell.
    set Y0 [grid [expr {max($edge + $nwell_ptap - ($ring_mid - $tap_half), $edge + $ptap_nwell + $dnwell_ring_out)}]]
    set y_node [expr {$Y0 + $ring_m1 + $m1_space + $v1_m1_y}]      ;# NODE bus: via1 met1 clear of the ring
    set y_prev [expr {$y_node + 2 * $v1_m2_y + $m2_space}]         ;# PREV bus just above it
    set y_act [expr {$Y0 + $dnwell_ring_in + $ndiff_nwell}]        ;# bottom of every device's active area

    # --- horizontal plan, left to right: edge ring, MD, deep n-well block (MS, tap, MN | MP).
    set md_x [expr {$edge + $ndiff_ptap}]
    set X0 [grid [expr {max($md_x + [width $md] + $ndiff_nwell + $dnwell_ring_out, $edge + $nwell_ptap - ($ring_mid - $tap_half))}]]
    set ms_x [expr {$X0 + $dnwell_ring_in + $ndiff_nwell}]
    set tap_x [expr {$ms_x + [width $ms] + $ndiff_ptap + $tap_half}]   ;# p-well tap column centre
    set mn_x [expr {$tap_x + $tap_half + $ndiff_ptap}]
    set hole_x2 [expr {max($mn_x + [width $mn] + $ndiff_nwell, $X0 + $dnwell_ring_in + $mvnwell_space)}] ;# right edge of the p-well hole
    set mp_x [expr {$hole_x2 + $nwell_pdiff}]
    set X1 [grid [expr {$mp_x + [width $mp] + $diff_tap + $tap_half + $ring_mid}]]

    # --- place the devices.
    set ms [place $ms {*}[origin_for $ms $ms_x $y_act]]
    set mn [place $mn {*}[origin_for $mn $mn_x $y_act]]
    set mp [place $mp {*}[origin_for $mp $mp_x $y_act]]
    set md [place $md {*}[origin_for $md $md_x $y_act]]

    set y_gate [expr {([lindex [dict get $ms pad] 0] + [lindex [dict get $ms pad] 1]) / 2.0}]
    set top_act [expr {max([lindex [dict get $ms active] 3], [lindex [dict get $mn active] 3], [lindex [dict get $md active] 3])}]
    set mp_top [lindex [dict get $mp active] 3]
    set Y1 [grid_up [expr {max($top_act + $ndiff_nwell + $dnwell_ring_in, $y_gate + $v1_m1_y + $m1_space + $ring_m1,
                           $mp_top + $diff_tap + $tap_half + $ring_mid, $mp_top + $m1_space + $ring_m1,
                           $Y0 + 2 * $dnwell_ring_in + $mvnwell_space)}]]

    # --- deep n-well, its n-well ring (wide on the right, where MP sits) and the n-tap ring at NEXT.
    rect dnwell $X0 $Y0 $X1 $Y1
    set hx1 [expr {$X0 + $dnwell_ring_in}]
    set hy1 [expr {$Y0 + $dnwell_ring_in}]
    set hy2 [expr {$Y1 - $dnwell_ring_in}]
    rect nwell [expr {$X0 - $dnwell_ring_out}] [expr {$Y0 - $dnwell_ring_out}] $hx1 [expr {$Y1 + $dnwell_ring_out}]
    rect nwell $hx1 [expr {$Y0 - $dnwell_ring_out}] [expr {$X1 + $dnwell_ring_out}] $hy1
    rect nwell $hx1 $hy2 [expr {$X1 + $dnwell_ring_out}] [expr {$Y1 + $dnwell_ring_out}]
    rect nwell $hole_x2 $hy1 [expr {$X1 + $dnwell_ring_out}] $hy2
    tap_ring mvnsc mvnsd [expr {$X0 + $ring_mid}] [expr {$Y0 + $ring_mid}] [expr {$X1 - $ring_mid}] [expr {$Y1 - $ring_mid}]

    # --- p-well tap column (PREV) between MS and MN, as tall as MS's active area.
    lassign [dict get $ms active] a1 a2 a3 a4
    set h [expr {[dict get $cut licon] / 2.0}]
    tap_bar mvpsc mvpsd [expr {$tap_x - $h}] [expr {$a2 + $tap_licon}] [expr {$tap_x + $h}] [expr {$a4 - $tap_licon}]

    # --- nets. MS columns alternate PREV and NODE; the rightmost, beside the tap, is PREV.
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
    # MN: left column PREV (to the tap column), right column GATE, gate NODE.
    # The met1 jumper from MS's last PREV column over the tap to MN's runs mid-way up the height
    # that MS's column (and the tap, as tall) shares with MN's: above a taller MN's middle it
    # would miss both. It clears the PREV via below it; a short MN's PREV column is extended up to it.
    lassign [dict get $ms strip_y] s1 s2
    lassign [dict get $mn strip_y] n1 n2
    set y_jump [expr {max((max($s1, $n1) + min($s2, $n2)) / 2.0, $y_prev + $v1_m1_y + $m1_space + $strip)}]
    if {$y_jump + $strip > $s2} { error "MS (w = $ms_fw a finger) is too narrow for the PREV jumper to land on it" }
    strip_to $mn 0 [expr {$y_jump + $strip}]
    rect m1 [lindex $prev_x end] [expr {$y_jump - $strip}] [lindex [dict get $mn strips] 0] [expr {$y_jump + $strip}]
    lappend gate_x [strip_to $mn 1 [expr {$y_gate + $v1_m1_y}]]
    lappend node_x [pad_to $mn $y_node]
    # MP: left column GATE, right column NEXT (to the ring), gate NODE.
    lappend gate_x [strip_to $mp 0 [expr {$y_gate + $v1_m1_y}]]
    lassign [dict get $mp active] p1 p2 p3 p4
    set y_next [expr {($p2 + $p4) / 2.0}]
    set ring_x [expr {$X1 - $ring_mid}]
    rect m1 [lindex [dict get $mp strips] 1] [expr {$y_next - $strip}] $ring_x [expr {$y_next + $strip}]
    lappend node_x [pad_to $mp $y_node]
    # MD: left column and gate PREV, right column NODE. Its gate contact joins the left column.
    lassign [dict get $md pad] q1 q2 qh
    set dx [lindex [dict get $md strips] 0]
    rect m1 [expr {$dx - $strip}] [lindex [dict get $md strip_y] 1] [expr {[lindex [dict get $md gates] 0] - $qh}] $q2
    lappend prev_x [strip_to $md 0 $y_prev]
    lappend node_x [strip_to $md 1 $y_node]

    # --- cell outline: the capacitor's met3 from x = 0, its MIM bottom at capm_bottom; wider or
    # taller where the deep n-well block needs room for the edge ring beyond it.
    lassign $cap_bb cb1 cb2 cb3 cb4
    lassign $capm cm1 cm2 cm3 cm4
    lassign $cap_m3 m31 m32 m33 m34
    set cap_ox [grid [expr {-$m31}]]
    set cap_oy [grid [expr {$capm_bottom - $cm2}]]
    box position [um [expr {$cap_ox + $cb1}]] [um [expr {$cap_oy + $cb2}]]
    getcell $cap
    set clear [expr {max($dnwell_ring_out + $ptap_nwell, $nwell_ptap + $tap_half - $ring_mid) + $edge}]
    set W [grid [expr {max($cap_ox + $m33, $X1 + $clear)}]]
    set H [grid [expr {max($cap_oy + $m34, $Y1 + $clear)}]]

    # --- VSS ring on the edge.
    set e [expr {$edge_in + $tap_half}]
    tap_ring mvpsc mvpsd $e $e [expr {$W - $e}] [expr {$H - $e}]

    # --- met2 buses with their via1s.
    foreach x $node_x { via via1 $x $y_node }
    foreach x $prev_x { via via1 $x $y_prev }
    foreach x $gate_x { via via1 $x $y_gate }
    bus $y_node 0 $W
    set v1 [expr {[dict get $cut via1] / 2.0}]
    bus $y_prev 0 [expr {[tcl::mathfunc::max {*}$prev_x] + $v1}]
    bus $y_gate [expr {[tcl::mathfunc::min {*}$gate_x] - $v1}] [expr {[tcl::mathfunc::max {*}$gate_x] + $v1}]
    # NEXT leaves the ring's right side in met2 at MP's height.
    via via1 $ring_x $y_next
    bus $y_next $ring_x $W

    # --- NODE up to the top plate: via2 and via3 on a met3 island below the capacitor.
    # The met2 drop leaves the bus at MS's first NODE column; the via3 sits under the plate.
    set xi [lindex $node_x 0]
    set step [expr {$v2_m3_x + $v3_m3_x}]         ;# via2 and via3 side by side, their met3 abutting
    lassign $plate t1 t2 t3 t4
    set xv3 [expr {min(max($xi + $step, $cap_ox + $t1 + $v3_m4), $cap_ox + $t3 - $v3_m4)}]
    set xv2 [expr {$xv3 - $step}]
    set v2 [expr {[dict get $cut via2] / 2.0}]
    rect m2 [expr {$xi - $v1}] [expr {$island_y - $v2_m2_y}] [expr {$xi + $v1}] $y_node
    rect m2 [expr {min($xi - $v1, $xv2 - $v2)}] [expr {$island_y - $v2_m2_y}] [expr {max($xi + $v1, $xv2 + $v2)}] [expr {$island_y + $v2_m2_y}]
    via via2 $xv2 $island_y
    via via3 $xv3 $island_y
    rect m3 [expr {$xv2 - $v2_m3_x}] [expr {$island_y - $v2_m3_y}] [expr {$xv3 + $v3_m3_x}] [expr {$island_y + $v2_m3_y}]
    # A met4 strip, as wide as the via3's, from the via up into the top plate's met4.
    rect m4 [expr {$xv3 - $v3_m4}] [expr {$island_y - $v3_m4}] [expr {$xv3 + $v3_m4}] [expr {$cap_oy + $t2 + 2 * $v3_m4}]

    # --- labels: ports in the order PREV NODE NEXT CLK VSS, and the internal GATE. Each sits on a
    # patch of its metal in this cell: PREV at the left end of its bus, NODE and NEXT at the right
    # ends of theirs, CLK on the bottom plate right of the MIM, VSS on the edge ring's left side.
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
    return [list $W $H]
}

proc pump_stage::main {} {
    variable cell
    set sizes [read_sizes]
    set out [file join build layout]
    file mkdir $out
    # A failed run leaves no older drawing behind to be judged.
    file delete -force [file join $out $cell.gds]
    # The outline holds every layer, the implants and HVI that Magic adds on output too.
    lassign [draw $sizes] W H
    # Flat output: Magic then derives HVI over the whole stage at once; per cell, the kit cells' HVI
    # and the stage's disagree at their borders and can leave gaps under hvi.2a.
    foreach inst [cellname list childinst $cell] { flatten -doinplace $inst }
    gds write [file join $out $cell.gds]
    puts [format "%s: width_um = %.3f height_um = %.3f area_um2 = %.1f" $cell $W $H [expr {$W * $H}]]
}

# Any error or missing input ends Magic with status 1 before the success line (magic -dnull
# would exit 0 after a script error: design review DR-07).
if {[catch {pump_stage::main} err]} {
    puts stderr "pump_stage: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: DONE pump_stage"
quit -noprompt
