# Pump stage layout generator

# Load the shared procedures
# Exit with status 1 on any error, because magic -dnull exits 0 after a script error.
if {[catch {source [file join [file dirname [info script]] draw.tcl]} err]} {
    puts stderr "pump_stage: $err"
    exit 1
}

namespace eval pump_stage {
    variable cell pump_stage
    variable keys {cap_w cap_l cap_units ms_w ms_l ms_nf mn_w mn_l mp_w mp_l md_w md_l sel_w sel_l}
    namespace path ::draw
}

# Stage

proc pump_stage::draw {sizes} {
    variable cell
    variable ::draw::rule
    variable ::draw::cut
    variable ::draw::half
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
    label_ports $ports
    set gx [expr {([lindex $gate_x 0] + [lindex $gate_x end]) / 2.0}]
    label_net GATE metal2 [expr {$gx - $tag}] [expr {$y_gate - $v1_m2_y}] [expr {$gx + $tag}] [expr {$y_gate + $v1_m2_y}]
    set ty [expr {($a2 + $a4) / 2.0}]
    label_net PW metal1 [expr {$tap_x - $strip}] [expr {$ty - $tag}] [expr {$tap_x + $strip}] [expr {$ty + $tag}]
    set ny [expr {($Y0 + $Y1) / 2.0}]
    label_net NW metal1 [expr {$ring_x - $strip}] [expr {$ny - $tag}] [expr {$ring_x + $strip}] [expr {$ny + $tag}]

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
    variable keys
    draw::build $cell $keys pump_stage::draw [list \
        "PW is the p-well inside the deep n-well, DNW the deep n-well with its n-well ring" \
        "against the substrate. Areas in m2, perimeters in m."]
}

# Draw the stage
if {[catch {pump_stage::main} err]} {
    puts stderr "pump_stage: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: DONE pump_stage"
quit -noprompt
