# Pump output stage layout generator

# Load the shared procedures
# Exit with status 1 on any error, because magic -dnull exits 0 after a script error.
if {[catch {source [file join [file dirname [info script]] draw.tcl]} err]} {
    puts stderr "pump_out: $err"
    exit 1
}

namespace eval pump_out {
    variable cell pump_out
    variable keys {cap_w cap_l cap_units ms_w ms_l mn_w mn_l mp_w mp_l mo_w mo_l mo_nf md_w md_l mx_w mx_l
                   sel_w sel_l boost_w boost_l}
    # Widest finger drawn, so that MS and MO stay within the height of the other devices
    variable finger_max 10.0
    # Height of VPP's met4 tab, which pump_core's strap to the output capacitor takes
    variable tab_h 1.0
    namespace path ::draw
}

# Devices and wiring

proc pump_out::finger_width {w nf} {
    # Split MO's width into the parameter file's fingers
    variable finger_max
    if {![string is integer -strict $nf] || $nf < 1} { error "mo_nf = $nf is no finger count" }
    set fw [grid [expr {double($w) / $nf}]]
    if {abs($fw * $nf - $w) > 1e-6} { error "mo_w / mo_nf = [expr {double($w) / $nf}] is off the 5 nm grid" }
    if {$fw > $finger_max + 1e-9} { error "mo_w / mo_nf = [format %.3f $fw] um is wider than the $finger_max um finger" }
    return $fw
}

proc pump_out::diode_tie {dev} {
    # Join the first column to the gate pad above
    variable ::draw::half
    lassign [dict get $dev pad] q1 q2 qh
    set x [lindex [dict get $dev strips] 0]
    rect m1 [expr {$x - [dict get $half strip]}] [lindex [dict get $dev strip_y] 1] \
        [expr {[lindex [dict get $dev gates] 0] - $qh}] $q2
}

proc pump_out::pad_y {dev} {
    lassign [dict get $dev pad] p1 p2
    return [expr {($p1 + $p2) / 2.0}]
}

proc pump_out::lift {xv2 y plate_y} {
    # Stack via2 and via3 on a met3 island, and run met4 into a top plate at plate_y
    variable ::draw::half
    set step [expr {[dict get $half v2_m3_x] + [dict get $half v3_m3_x]}]
    set xv3 [expr {$xv2 + $step}]
    set m4 [dict get $half v3_m4]
    via via2 $xv2 $y
    via via3 $xv3 $y
    rect m3 [expr {$xv2 - [dict get $half v2_m3_x]}] [expr {$y - [dict get $half v2_m3_y]}] \
        [expr {$xv3 + [dict get $half v3_m3_x]}] [expr {$y + [dict get $half v2_m3_y]}]
    if {$plate_y > $y} {
        rect m4 [expr {$xv3 - $m4}] [expr {$y - $m4}] [expr {$xv3 + $m4}] [expr {$plate_y + 2 * $m4}]
    } else {
        rect m4 [expr {$xv3 - $m4}] [expr {$plate_y - 2 * $m4}] [expr {$xv3 + $m4}] [expr {$y + $m4}]
    }
}

proc pump_out::check_tracks {tracks} {
    # Stop on two met2 tracks that overlap, because they would short
    variable ::draw::half
    variable ::draw::rule
    set space [dict get $rule m2_space]
    set pitch [expr {2 * [dict get $half v1_m2_y] + $space - 1e-6}]
    set count [llength $tracks]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $tracks $i] name_a y_a x1_a x2_a
            lassign [lindex $tracks $j] name_b y_b x1_b x2_b
            if {$x1_a < $x2_b + $space && $x1_b < $x2_a + $space && abs($y_a - $y_b) < $pitch} {
                error "the met2 tracks $name_a (y = [format %.3f $y_a]) and $name_b (y = [format %.3f $y_b]) run too close"
            }
        }
    }
}

# Output stage

proc pump_out::draw {sizes} {
    variable cell
    variable finger_max
    variable tab_h
    variable ::draw::rule
    variable ::draw::cut
    variable ::draw::half
    foreach key [dict keys $sizes] { set $key [dict get $sizes $key] }
    foreach key [dict keys $rule] { set $key [dict get $rule $key] }
    foreach key [dict keys $half] { set $key [dict get $half $key] }

    # Check the sizes
    # The schematic draws MS in one finger and MO in mo_nf, so only MO is split.
    set mo_fw [finger_width $mo_w $mo_nf]
    foreach {name w} [list ms $ms_w mn $mn_w mp $mp_w md $md_w mx $mx_w sel $sel_w] {
        if {$w > $finger_max + 1e-9} {
            error "${name}_w = $w is wider than the $finger_max um finger, and only MO is split"
        }
    }
    set n sky130_fd_pr__nfet_g5v0d10v5
    set p sky130_fd_pr__pfet_g5v0d10v5
    set c sky130_fd_pr__cap_mim_m3_1
    foreach {device w l} [list $n $ms_w $ms_l $n $mn_w $mn_l $p $mp_w $mp_l $p $mo_fw $mo_l $n $md_w $md_l \
                              $n $mx_w $mx_l $n $sel_w $sel_l $p $sel_w $sel_l $c $cap_w $cap_l $c $boost_w $boost_l] {
        within_kit $device $w $l
    }
    if {$cap_units ni {1 2}} { error "cap_units = $cap_units: the output stage draws one or two capacitor units" }

    # Generate the devices and capacitors
    # Gate contacts sit on one side only, so that the columns can run to the tracks on the other.
    # The guard ring is left off, because the stage draws its own wells and taps.
    edit $cell
    set nmos [list $n mvnfet mvndiff mvndc]
    set pmos [list $p mvpfet mvpdiff mvpdc]
    set md  [mos $cell {*}$nmos w $md_w l $md_l nf 1 m 1 guard 0 topc 1 botc 0]
    set ms  [mos $cell {*}$nmos w $ms_w l $ms_l nf 1 m 1 guard 0 topc 1 botc 0]
    set mwa [mos $cell {*}$nmos w $sel_w l $sel_l nf 1 m 1 guard 0 topc 0 botc 1]
    set mwb [mos $cell {*}$nmos w $sel_w l $sel_l nf 1 m 1 guard 0 topc 1 botc 0]
    set mn  [mos $cell {*}$nmos w $mn_w l $mn_l nf 1 m 1 guard 0 topc 0 botc 1]
    set mdo [mos $cell {*}$nmos w $md_w l $md_l nf 1 m 1 guard 0 topc 1 botc 0]
    set mp  [mos $cell {*}$pmos w $mp_w l $mp_l nf 1 m 1 guard 0 topc 0 botc 1]
    set mo  [mos $cell {*}$pmos w $mo_fw l $mo_l nf $mo_nf m 1 guard 0 topc 1 botc 0]
    set mxa [mos $cell {*}$nmos w $mx_w l $mx_l nf 1 m 1 guard 0 topc 1 botc 0]
    set mxb [mos $cell {*}$nmos w $mx_w l $mx_l nf 1 m 1 guard 0 topc 0 botc 1]
    set mwc [mos $cell {*}$pmos w $sel_w l $sel_l nf 1 m 1 guard 0 topc 1 botc 0]
    set mwd [mos $cell {*}$pmos w $sel_w l $sel_l nf 1 m 1 guard 0 topc 0 botc 1]
    set cap [magic::gencell_makecell sky130::$c w $cap_w l $cap_l]
    set boost [magic::gencell_makecell sky130::$c w $boost_w l $boost_l]
    set caps [dict create]
    foreach {name unit} [list cap $cap boost $boost] {
        set bb [cell_bbox $unit]
        dict set caps $name [dict create cell $unit bbox $bb capm [select_bbox $unit mimcap {*}$bb] \
            m3 [select_bbox $unit m3 {*}$bb]]
        dict set caps $name plate [select_bbox $unit m4 {*}[dict get $caps $name capm]]  ;# top plate only
    }
    edit $cell

    # Size the n-tap ring and the edge ring
    set tap_half [expr {[dict get $cut licon] / 2.0 + $tap_licon}]
    set ring_mid [expr {($dnwell_ring_in - $dnwell_ring_out) / 2.0}]
    set ring_m1 [expr {$ring_mid + $strip}]
    if {$dnwell_ring_out + $ring_mid - $tap_half < $nwell_ntap} { error "the n-well ring is too narrow for its taps" }
    set edge_tap [expr {2 * $tap_half}]
    set edge_in [grid [expr {max($hvi_grow, ($hvi_width - $edge_tap) / 2.0)}]]
    set edge [expr {$edge_in + $edge_tap}]
    set island_y [expr {$m2_space / 2.0 + $v2_m2_y}]
    set capm_bottom [grid_up [expr {$island_y + $v2_m3_y + $capm_m3}]]

    # Plan the tracks
    # NODE and then PREV (left) or VPP (right) run below the devices. X runs low across the tall
    # devices, and the short devices of the PWX hole and the n-well selectors sit above it with
    # their X gates reaching down to it and their Y gates up to the Y track.
    set track [expr {2 * $v1_m2_y + $m2_space}]
    set Y0 [grid [expr {max($edge + $nwell_ptap - ($ring_mid - $tap_half), $edge + $ptap_nwell + $dnwell_ring_out)}]]
    set y_node [grid [expr {$Y0 + $ring_m1 + $m1_space + $v1_m1_y}]]
    set y_low [grid [expr {$y_node + $track}]]
    set y_act [expr {$Y0 + $dnwell_ring_in + $ndiff_nwell}]
    set y_x [grid_up [expr {max($y_low + $track, $y_act + $v1_m1_y)}]]
    set y_short [grid_up [expr {$y_x + max([lindex [dict get $mxb active] 1] - [pad_y $mxb],
                                            [lindex [dict get $mwd active] 1] - [pad_y $mwd])}]]

    # Plan the block left to right
    # The p-well PW holds MD, MS, MWA, its tap, MWB, MN and MDO. The n-well band holds MP and MO,
    # the p-well PWX MXA, its tap and MXB, and the band on the right MWC and MWD.
    set X0 [grid [expr {$edge + $nwell_ptap - ($ring_mid - $tap_half)}]]
    set md_x [expr {$X0 + $dnwell_ring_in + $ndiff_nwell}]
    set ms_x [expr {$md_x + [width $md] + $mvdiff_space}]
    set mwa_x [expr {$ms_x + [width $ms] + $mvdiff_space}]
    set tap_x [expr {$mwa_x + [width $mwa] + $ndiff_ptap + $tap_half}]
    set mwb_x [expr {$tap_x + $tap_half + $ndiff_ptap}]
    set mn_x [expr {$mwb_x + [width $mwb] + $mvdiff_space}]
    set mdo_x [expr {$mn_x + [width $mn] + $mvdiff_space}]
    set hole_x2 [grid [expr {max($mdo_x + [width $mdo] + $ndiff_nwell, $X0 + $dnwell_ring_in + $mvnwell_space)}]]
    set mp_x [expr {$hole_x2 + $nwell_pdiff}]
    set mo_x [expr {$mp_x + [width $mp] + $mvdiff_space}]
    set holex_x1 [grid [expr {$mo_x + [width $mo] + $nwell_pdiff}]]
    set mxa_x [expr {$holex_x1 + $ndiff_nwell}]
    set tapx_x [expr {$mxa_x + [width $mxa] + $ndiff_ptap + $tap_half}]
    set mxb_x [expr {$tapx_x + $tap_half + $ndiff_ptap}]
    set holex_x2 [grid [expr {max($mxb_x + [width $mxb] + $ndiff_nwell, $holex_x1 + $mvnwell_space)}]]
    set mwc_x [expr {$holex_x2 + $nwell_pdiff}]
    set mwd_x [expr {$mwc_x + [width $mwc] + $mvdiff_space}]
    set X1 [grid [expr {$mwd_x + [width $mwd] + $diff_tap + $tap_half + $ring_mid}]]

    # Place the devices
    foreach name {md ms mwa mwb mn mdo mp mo} {
        set $name [place [set $name] {*}[origin_for [set $name] [set ${name}_x] $y_act]]
    }
    foreach name {mxa mxb mwc mwd} {
        set $name [place [set $name] {*}[origin_for [set $name] [set ${name}_x] $y_short]]
    }

    # Find the upper tracks
    # GA runs at the higher of MS's and MO's gate pads, and Y above the short devices' upper pads.
    # The PREV jumper runs at the middle of the height that MS and MN share and continues to the
    # boost capacitor CX, so Y keeps a track away from it.
    set y_ga [grid [expr {max([pad_y $ms], [pad_y $mo])}]]
    lassign [dict get $ms strip_y] s1 s2
    lassign [dict get $mn strip_y] n1 n2
    set y_jump [grid [expr {max((max($s1, $n1) + min($s2, $n2)) / 2.0, $y_x + $track)}]]
    if {$y_jump + $v1_m1_y > $s2} { error "MS (w = $ms_w) is too narrow for the PREV jumper to land on it" }
    if {$y_jump < [lindex [dict get $mwb pad] 1] + $v1_m1_y} { error "the selectors (w = $sel_w) reach above the PREV jumper" }
    set y_y [grid_up [expr {max([pad_y $mxa], [pad_y $mwc], $y_jump + $track)}]]

    # Find the block's top
    set tops {}
    set pads {}
    foreach dev [list $md $ms $mwa $mwb $mn $mdo $mp $mo $mxa $mxb $mwc $mwd] {
        lappend tops [lindex [dict get $dev active] 3]
        lappend pads [lindex [dict get $dev pad] 1]
    }
    set top_act [tcl::mathfunc::max {*}$tops]
    set top_m1 [tcl::mathfunc::max {*}$pads {*}$tops [expr {$y_ga + $v1_m1_y}] [expr {$y_y + $v1_m1_y}]]
    set Y1 [grid_up [expr {max($top_act + $ndiff_nwell + $dnwell_ring_in, $top_act + $diff_tap + $tap_half + $ring_mid,
                               $top_m1 + $m1_space + $ring_m1, $Y0 + 2 * $dnwell_ring_in + $mvnwell_space)}]]

    # Draw the deep n-well, the rings and the n-well bands round both p-well holes
    rect dnwell $X0 $Y0 $X1 $Y1
    set hx1 [expr {$X0 + $dnwell_ring_in}]
    set hy1 [expr {$Y0 + $dnwell_ring_in}]
    set hy2 [expr {$Y1 - $dnwell_ring_in}]
    rect nwell [expr {$X0 - $dnwell_ring_out}] [expr {$Y0 - $dnwell_ring_out}] $hx1 [expr {$Y1 + $dnwell_ring_out}]
    rect nwell $hx1 [expr {$Y0 - $dnwell_ring_out}] [expr {$X1 + $dnwell_ring_out}] $hy1
    rect nwell $hx1 $hy2 [expr {$X1 + $dnwell_ring_out}] [expr {$Y1 + $dnwell_ring_out}]
    rect nwell $hole_x2 $hy1 $holex_x1 $hy2
    rect nwell $holex_x2 $hy1 [expr {$X1 + $dnwell_ring_out}] $hy2
    tap_ring mvnsc mvnsd [expr {$X0 + $ring_mid}] [expr {$Y0 + $ring_mid}] [expr {$X1 - $ring_mid}] [expr {$Y1 - $ring_mid}]

    # Draw the tap columns of PW and PWX
    set h [expr {[dict get $cut licon] / 2.0}]
    lassign [dict get $ms active] a1 a2 a3 a4
    tap_bar mvpsc mvpsd [expr {$tap_x - $h}] [expr {$a2 + $tap_licon}] [expr {$tap_x + $h}] [expr {$a4 - $tap_licon}]
    lassign [dict get $mxa active] b1 b2 b3 b4
    tap_bar mvpsc mvpsd [expr {$tapx_x - $h}] [expr {$b2 + $tap_licon}] [expr {$tapx_x + $h}] [expr {$b4 - $tap_licon}]

    # Wire MD as a diode from PREV to NODE
    set node_x {}
    set prev_x {}
    set vpp_x {}
    set ga_x {}
    set jump_x {}
    set x_cols {}
    diode_tie $md
    lappend prev_x [strip_to $md 0 $y_low]
    lappend node_x [strip_to $md 1 $y_node]

    # Wire MS
    lappend node_x [strip_to $ms 0 $y_node]
    lappend prev_x [strip_to $ms 1 $y_low]
    lappend jump_x [strip_to $ms 1 [expr {$y_jump + $v1_m1_y}]]
    lappend ga_x [pad_to $ms $y_ga]

    # Wire the p-well selectors as in pump_stage
    # MWA (PREV, gate NODE, PW) has its gate contact below and MWB (PW, gate PREV, NODE) above.
    lassign [dict get $mwa active] w1 w2 w3 w4
    set y_pw [expr {($w2 + $w4) / 2.0}]
    lappend node_x [pad_to $mwa $y_node]
    lappend jump_x [strip_to $mwa 0 [expr {$y_jump + $v1_m1_y}]]
    rect m1 [lindex [dict get $mwa strips] 1] [expr {$y_pw - $strip}] $tap_x [expr {$y_pw + $strip}]
    lappend jump_x [pad_to $mwb $y_jump]
    rect m1 $tap_x [expr {$y_pw - $strip}] [lindex [dict get $mwb strips] 0] [expr {$y_pw + $strip}]
    lappend node_x [strip_to $mwb 1 $y_node]

    # Wire MN
    lappend node_x [pad_to $mn $y_node]
    lappend jump_x [strip_to $mn 0 [expr {$y_jump + $v1_m1_y}]]
    lappend ga_x [strip_to $mn 1 [expr {$y_ga + $v1_m1_y}]]

    # Wire MDO as a diode from NODE to VPP
    diode_tie $mdo
    lappend node_x [strip_to $mdo 0 $y_node]
    lappend vpp_x [strip_to $mdo 1 $y_low]

    # Wire MP
    lappend node_x [pad_to $mp $y_node]
    lappend ga_x [strip_to $mp 0 [expr {$y_ga + $v1_m1_y}]]
    lappend x_cols [strip_to $mp 1 [expr {$y_x + $v1_m1_y}]]

    # Wire MO
    # Its columns alternate between VPP (source) and NODE (drain) from the left, which gives the
    # drain the int((nf + 1)/2) regions that the schematic writer counts.
    set nf [llength [dict get $mo gates]]
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {
            lappend vpp_x [strip_to $mo $i $y_low]
        } else {
            lappend node_x [strip_to $mo $i $y_node]
        }
    }
    lappend ga_x [pad_to $mo $y_ga]

    # Wire the boost pair
    # MXA (VPP, gate Y, X) has its gate contact above and MXB (VPP, gate X, Y) below. Their VPP
    # columns join the PWX tap in met1, and MXA's runs on down to the VPP track.
    set y_vpp [expr {($b2 + $b4) / 2.0}]
    lappend x_cols [strip_to $mxa 0 $y_x]
    lappend vpp_x [strip_to $mxa 1 $y_low]
    rect m1 [lindex [dict get $mxa strips] 1] [expr {$y_vpp - $strip}] $tapx_x [expr {$y_vpp + $strip}]
    rect m1 $tapx_x [expr {$y_vpp - $strip}] [lindex [dict get $mxb strips] 0] [expr {$y_vpp + $strip}]
    set x_gates [list [pad_to $mxb $y_x]]
    set y_gates [list [pad_to $mxa $y_y]]
    set y_cols [list [strip_to $mxb 1 [expr {$y_y + $v1_m1_y}]]]

    # Wire the n-well selectors
    # MWC (X, gate Y, NW) has its gate contact above and MWD (Y, gate X, NW) below. Their NW
    # columns run to the ring's bottom and top bars.
    lappend x_cols [strip_to $mwc 0 $y_x]
    strip_to $mwc 1 [expr {$Y0 + $ring_mid}]
    lappend y_gates [pad_to $mwc $y_y]
    lappend x_gates [pad_to $mwd $y_x]
    strip_to $mwd 0 [expr {$Y1 - $ring_mid}]
    lappend y_cols [strip_to $mwd 1 [expr {$y_y + $v1_m1_y}]]

    # Place the capacitor units and outline
    # The first unit covers the devices, so they are wired in li, met1 and met2 only. A second
    # unit is placed to its right with the bottom plates' met3 abutting, and CX and CY are stacked
    # to the right of the last unit.
    lassign [dict get $caps cap bbox] cb1 cb2 cb3 cb4
    lassign [dict get $caps cap capm] cm1 cm2 cm3 cm4
    lassign [dict get $caps cap m3] m31 m32 m33 m34
    lassign [dict get $caps cap plate] t1 t2 t3 t4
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

    # Keep CX's met3 (PREV) capm.11 away from the last unit's MIM and the unit's met3 (CLK) away
    # from CX's MIM. CY (bottom plate NODE) sits above CX with the same clearances.
    lassign [dict get $caps boost bbox] bb1 bb2 bb3 bb4
    lassign [dict get $caps boost capm] bc1 bc2 bc3 bc4
    lassign [dict get $caps boost m3] bm1 bm2 bm3 bm4
    lassign [dict get $caps boost plate] bt1 bt2 bt3 bt4
    set last [lindex $cap_oxs end]
    set bx [grid_up [expr {max($last + $m33 + $m3_space, $last + $cm3 + $capm_m3, $last + $m33 + $capm_m3 - ($bc1 - $bm1)) - $bm1}]]
    set cx_oy [grid [expr {$capm_bottom - $bc2}]]
    set cy_oy [grid_up [expr {$cx_oy + max($bc4 + $capm_m3 - $bm2, $bm4 + $capm_m3 - $bc2, $bm4 + $m3_space - $bm2)}]]
    foreach oy [list $cx_oy $cy_oy] {
        box position [um [expr {$bx + $bb1}]] [um [expr {$oy + $bb2}]]
        getcell $boost
    }
    set yi_y [grid_up [expr {$cy_oy + $bc4 + $capm_m3 + $v2_m3_y}]]  ;# Y's island above CY
    set clear [expr {max($dnwell_ring_out + $ptap_nwell, $nwell_ptap + $tap_half - $ring_mid) + $edge}]
    set W [grid [expr {$bx + $bm3}]]
    if {$W < $X1 + $clear} { error "the deep n-well block (to x = [format %.3f $X1]) is wider than the capacitors" }
    set H [grid [expr {max($cap_oy + $m34, $cy_oy + $bm4, $yi_y + $v2_m2_y + $m2_space / 2.0, $Y1 + $clear)}]]

    # Draw the VSS edge ring
    set e [expr {$edge_in + $tap_half}]
    tap_ring mvpsc mvpsd $e $e [expr {$W - $e}] [expr {$H - $e}]

    # Plan the runs to CX and CY
    # Beside the block the runs turn in met1 under CX, so that they cross the met2 tracks. X drops
    # to an island below CX and Y climbs to one above CY. PREV and NODE land on the bottom plates'
    # met3 beside the MIM, where a via2 may sit.
    set v1 [expr {[dict get $cut via1] / 2.0}]
    set step [expr {$v2_m3_x + $v3_m3_x}]
    set xv2_x [grid_up [expr {$bx + $bt1 + $v3_m4 - $step}]]
    set column [expr {2 * $v1_m1_x + $m1_space}]
    set xn [expr {$xv2_x + $column}]
    set xv2_y [expr {$xv2_x + 2 * $column}]
    set x_bottom [grid [expr {$bx + ($bc3 + $bm3) / 2.0}]]
    if {$xv2_y + $step + $v3_m4 > $bx + $bt3} { error "CY (w = $boost_w) is too narrow for the runs under it" }
    if {$x_bottom - [dict get $cut via2] / 2.0 < $bx + $bc3 + $capm_via2 || $x_bottom + $v2_m3_x > $bx + $bm3} {
        error "the bottom plates' met3 beside the MIM is too narrow for a via2"
    }
    set y_ny [grid [expr {$cy_oy + ($bc2 + $bc4) / 2.0}]]
    set y_xb [grid_up [expr {$e + $h + $m1_mcon_side + $m1_space + $v1_m1_y}]]
    if {$y_jump - $v2_m3_y < $cx_oy + $bm2 || $y_jump + $v2_m3_y > $cx_oy + $bm4} {
        error "the PREV jumper (y = [format %.3f $y_jump]) misses CX's bottom plate"
    }

    # Check the met2 tracks
    set tracks [list \
        [list NODE $y_node 0 $W] \
        [list PREV $y_low 0 [expr {[tcl::mathfunc::max {*}$prev_x] + $v1}]] \
        [list VPP $y_low [expr {[tcl::mathfunc::min {*}$vpp_x] - $v1}] $W] \
        [list X $y_x [expr {[tcl::mathfunc::min {*}$x_cols] - $v1}] [expr {$xv2_x + $v1}]] \
        [list PREV_jumper $y_jump [expr {[tcl::mathfunc::min {*}$jump_x] - $v1}] [expr {$x_bottom + $v1}]] \
        [list Y $y_y [expr {[tcl::mathfunc::min {*}$y_gates] - $v1}] [expr {$xv2_y + $v1}]] \
        [list GA $y_ga [expr {[tcl::mathfunc::min {*}$ga_x] - $v1}] [expr {[tcl::mathfunc::max {*}$ga_x] + $v1}]] \
        [list NODE_CY $y_ny [expr {$xn - $v1}] [expr {$x_bottom + $v1}]]]
    check_tracks $tracks

    # Draw the met2 tracks
    foreach x $node_x { via via1 $x $y_node }
    foreach x $prev_x { via via1 $x $y_low }
    foreach x $vpp_x { via via1 $x $y_low }
    foreach x [concat $x_cols $x_gates] { via via1 $x $y_x }
    foreach x $jump_x { via via1 $x $y_jump }
    foreach x [concat $y_gates $y_cols] { via via1 $x $y_y }
    foreach x $ga_x { via via1 $x $y_ga }
    foreach t $tracks {
        lassign $t name y x1 x2
        bus $y $x1 $x2
    }

    # Run X down to CX's island
    via via1 $xv2_x $y_x
    rect m1 [expr {$xv2_x - $v1_m1_x}] $y_xb [expr {$xv2_x + $v1_m1_x}] $y_x
    via via1 $xv2_x $y_xb
    rect m2 [expr {$xv2_x - $v1}] [expr {$island_y - $v2_m2_y}] [expr {$xv2_x + $v1}] $y_xb
    lift $xv2_x $island_y [expr {$cx_oy + $bt2}]

    # Run Y up to CY's island
    set y_yb [expr {$yi_y - $track}]
    via via1 $xv2_y $y_y
    rect m1 [expr {$xv2_y - $v1_m1_x}] $y_y [expr {$xv2_y + $v1_m1_x}] $y_yb
    via via1 $xv2_y $y_yb
    rect m2 [expr {$xv2_y - $v1}] $y_yb [expr {$xv2_y + $v1}] [expr {$yi_y + $v2_m2_y}]
    lift $xv2_y $yi_y [expr {$cy_oy + $bt4}]

    # Take VPP up the right edge to a met4 tab level with Y's island
    # The boost capacitors' bottom-plate contacts fill the rest of this edge in met4, and pump_core
    # joins the tab to the output capacitor's top plates. The via3 sits left of the via2 to keep
    # the island inside the outline.
    set xr [grid [expr {$W - $v2_m2_y - 0.01}]]
    if {$xr - $v2_m2_y < $x_bottom + $v2_m2_y + $m2_space} {
        error "the VPP riser (x = [format %.3f $xr]) runs too close to the via2 on the bottom plates"
    }
    set xv3_vpp [expr {$xr - $step}]
    set vpp_tab [list [expr {$xv3_vpp - $v3_m4}] [expr {$yi_y - $v3_m4}] $W [expr {$yi_y - $v3_m4 + $tab_h}]]
    if {[lindex $vpp_tab 3] > $H} { error "the VPP tab (to y = [format %.3f [lindex $vpp_tab 3]]) leaves the outline" }
    rect m2 [expr {$xr - $v1}] $y_low [expr {$xr + $v1}] $yi_y
    via via2 $xr $yi_y
    via via3 $xv3_vpp $yi_y
    rect m3 [expr {$xv3_vpp - $v3_m3_x}] [expr {$yi_y - $v2_m3_y}] [expr {$xr + $v2_m3_x}] [expr {$yi_y + $v2_m3_y}]
    rect m4 {*}$vpp_tab

    # Land PREV on CX's and NODE on CY's bottom plate
    via via1 $xn $y_node
    rect m1 [expr {$xn - $v1_m1_x}] $y_node [expr {$xn + $v1_m1_x}] $y_ny
    via via1 $xn $y_ny
    via via2 $x_bottom $y_jump
    via via2 $x_bottom $y_ny

    # Lift NODE to each unit's top plate
    # The via2 and via3 sit on a met3 island below each MIM, with the via3 under the top plate.
    set v2 [expr {[dict get $cut via2] / 2.0}]
    set xv3_first [expr {min(max([lindex $node_x 0] + $step, $cap_ox + $t1 + $v3_m4), $cap_ox + $t3 - $v3_m4)}]
    foreach ox $cap_oxs {
        set shift [expr {$ox - $cap_ox}]
        set xi [expr {[lindex $node_x 0] + $shift}]
        set xv2 [expr {$xv3_first + $shift - $step}]
        rect m2 [expr {$xi - $v1}] [expr {$island_y - $v2_m2_y}] [expr {$xi + $v1}] $y_node
        rect m2 [expr {min($xi - $v1, $xv2 - $v2)}] [expr {$island_y - $v2_m2_y}] [expr {max($xi + $v1, $xv2 + $v2)}] [expr {$island_y + $v2_m2_y}]
        lift $xv2 $island_y [expr {$cap_oy + $t2}]
    }

    # Label the ports and the internal nets
    # Each port label sits on a patch of its own metal drawn in this cell, numbered in the
    # symbol's pin order (PREV NODE CLK VPP VSS).
    set tag 0.2
    set ports [list \
        PREV metal2 [list 0 [expr {$y_low - $v1_m2_y}] $tag [expr {$y_low + $v1_m2_y}]] \
        NODE metal2 [list 0 [expr {$y_node - $v1_m2_y}] $tag [expr {$y_node + $v1_m2_y}]] \
        CLK  metal3 [list [expr {$cap_ox + $cm3 + $tag}] [expr {$cap_oy - $tag}] [expr {$cap_ox + $cm3 + 2 * $tag}] [expr {$cap_oy + $tag}]] \
        VPP  metal4 [list [expr {$W - $tag}] [lindex $vpp_tab 1] $W [lindex $vpp_tab 3]] \
        VSS  metal1 [list [expr {$e - $strip}] [expr {$H / 2.0 - $tag}] [expr {$e + $strip}] [expr {$H / 2.0 + $tag}]] \
    ]
    label_ports $ports
    set gx [expr {([tcl::mathfunc::min {*}$ga_x] + [tcl::mathfunc::max {*}$ga_x]) / 2.0}]
    set xx [expr {([lindex $x_cols 0] + [lindex $x_cols 1]) / 2.0}]
    set yx [expr {([lindex $y_gates 0] + [lindex $y_cols 0]) / 2.0}]
    foreach {name x y} [list GA $gx $y_ga X $xx $y_x Y $yx $y_y] {
        label_net $name metal2 [expr {$x - $tag}] [expr {$y - $v1_m2_y}] [expr {$x + $tag}] [expr {$y + $v1_m2_y}]
    }
    set ty [expr {($a2 + $a4) / 2.0}]
    label_net PW metal1 [expr {$tap_x - $strip}] [expr {$ty - $tag}] [expr {$tap_x + $strip}] [expr {$ty + $tag}]
    set ring_x [expr {$X1 - $ring_mid}]
    set ny [expr {($Y0 + $Y1) / 2.0}]
    label_net NW metal1 [expr {$ring_x - $strip}] [expr {$ny - $tag}] [expr {$ring_x + $strip}] [expr {$ny + $tag}]

    # Return the outline and the wells
    set wells [dict create \
        pw [list $hx1 $hy1 $hole_x2 $hy2] \
        pwx [list $holex_x1 $hy1 $holex_x2 $hy2] \
        dnw [list [expr {$X0 - $dnwell_ring_out}] [expr {$Y0 - $dnwell_ring_out}] \
            [expr {$X1 + $dnwell_ring_out}] [expr {$Y1 + $dnwell_ring_out}]]]
    return [list $W $H $wells]
}

proc pump_out::main {} {
    variable cell
    variable keys
    draw::build $cell $keys pump_out::draw [list \
        "PW is the p-well of MS, MN, MD, MDO, MWA and MWB, PWX that of MXA and MXB (tied to VPP)," \
        "both inside the deep n-well, and DNW the deep n-well with its n-well ring against the" \
        "substrate. Areas in m2, perimeters in m."] out_
}

# Draw the output stage
if {[catch {pump_out::main} err]} {
    puts stderr "pump_out: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: DONE pump_out"
quit -noprompt
