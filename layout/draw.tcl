# Shared procedures of the layout generators

namespace eval draw {
    variable extent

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
    dict set rule m3_space        0.30  ;# met3.2
    dict set rule capm_via2       0.10  ;# capm.8, via2 to MIM
    dict set rule capm_m3         1.34  ;# capm.11 (Magic), other met3 to MIM (KLayout capm.2b_a, 1.2 + 0.14)

    # Magic's GDS output grows HVI this far round MV diffusion and draws a narrow MV tap's HVI this
    # wide (CNTM). The edge ring is set in far enough to keep both inside the outline.
    dict set rule hvi_grow        0.185
    dict set rule hvi_width       0.84

    # Cuts are drawn at the smallest size that the kit's sky130::viaN_draw procs accept. The half
    # extents below are those of the metal that these procs and the transistor generator paint.
    variable cut [dict create licon 0.17 via1 0.26 via2 0.28 via3 0.32]
    variable half [dict create]
    dict set half strip   0.115 ;# source/drain column met1, licon/2 + met1.4
    dict set half v1_m1_x 0.18  ;# via1_draw, met1 0.05 left and right
    dict set half v1_m1_y 0.13  ;# and as tall as the cut
    dict set half v1_m2_y 0.18  ;# via1_draw, met2 0.05 above and below
    dict set half v2_m2_y 0.19  ;# via2_draw, met2 0.05 above and below
    dict set half v2_m3_x 0.19  ;# via2_draw, met3 0.05 left and right
    dict set half v2_m3_y 0.165 ;# and 0.025 above and below
    dict set half v3_m3_x 0.21  ;# via3_draw, met3 0.05 left and right
    dict set half v3_m4   0.165 ;# via3_draw, met4 0.005 all round
}

# Inputs

proc draw::params_file {} {
    # Look beside the script, then in the working directory
    set here [file dirname [file normalize [info script]]]
    foreach path [list [file join $here .. design vpp_pump.params] [file join design vpp_pump.params]] {
        if {[file readable $path]} { return [file normalize $path] }
    }
    error "no readable design/vpp_pump.params beside [info script] or under [pwd]"
}

proc draw::read_extent {} {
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

proc draw::read_sizes {cell keys} {
    set path [params_file]
    set f [open $path]
    set text [read $f]
    close $f

    # Drop comment lines, which a dict cannot hold
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict get $body $cell} sizes]} { error "$path has no entry $cell" }
    foreach key $keys {
        if {![dict exists $sizes $key]} { error "$path: $cell has no $key" }
        if {![string is double -strict [dict get $sizes $key]]} { error "$path: $cell $key is no number" }
    }
    return $sizes
}

# Drawing helpers

proc draw::grid {v} {
    # Snap to the 5 nm grid
    return [expr {round($v / 0.005) * 0.005}]
}

proc draw::grid_up {v} {
    return [expr {ceil($v / 0.005 - 1e-6) * 0.005}]
}

proc draw::um {v} {
    return "[format %.3f [grid $v]]um"
}

proc draw::setbox {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc draw::label_net {name layer x1 y1 x2 y2 {index 0}} {
    # Label a net on its metal, as a port when given an index
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc draw::label_ports {ports} {
    # Paint a patch for each port and label it, numbered in the given order
    set index 0
    foreach {name layer xy} $ports {
        incr index
        rect $layer {*}$xy
        label_net $name $layer {*}$xy $index
    }
}

proc draw::via {kind x y} {
    # Draw one cut with the kit's enclosures
    variable cut
    set h [expr {[dict get $cut $kind] / 2.0}]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::${kind}_draw
}

proc draw::tap_bar {contact diff x1 y1 x2 y2} {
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

proc draw::tap_ring {contact diff x1 y1 x2 y2} {
    # Close a ring of tap bars
    variable cut
    set h [expr {[dict get $cut licon] / 2.0}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    tap_bar $contact $diff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    tap_bar $contact $diff [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# Kit devices

proc draw::edit {cellname} {
    # Select the cell to move the box tool into it
    load $cellname
    select top cell
    select clear
}

proc draw::select_window {cellname layers x1 y1 x2 y2} {
    # Select layers in a window of a cell
    load $cellname
    select top cell
    setbox $x1 $y1 $x2 $y2
    select clear
    select area $layers
}

proc draw::select_bbox {cellname layers x1 y1 x2 y2} {
    # Measure layers in a window of a cell
    select_window $cellname $layers $x1 $y1 $x2 $y2
    set b [select bbox]
    select clear
    set out {}
    foreach v $b { lappend out [magic::i2u $v] }
    return $out
}

proc draw::painted {cellname layers x1 y1 x2 y2} {
    # Test for paint in a window, because an empty selection still has a bounding box
    select_window $cellname $layers $x1 $y1 $x2 $y2
    set found [llength [lindex [what -list] 0]]
    select clear
    return [expr {$found > 0}]
}

proc draw::cell_bbox {cellname} {
    load $cellname
    select top cell
    set out {}
    foreach v [box values] { lappend out [magic::i2u $v] }
    select clear
    return $out
}

proc draw::mos {top gencell gate_layer diff_layer contact_layer args} {
    # Generate and measure a transistor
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

proc draw::within_kit {device w l} {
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

proc draw::place {dev ox oy} {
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

proc draw::origin_for {dev x_left y_bottom} {
    # Align the active area's corner
    lassign [dict get $dev active] a1 a2
    return [list [grid [expr {$x_left - $a1}]] [grid [expr {$y_bottom - $a2}]]]
}

proc draw::width {dev} {
    lassign [dict get $dev active] a1 a2 a3 a4
    return [expr {$a3 - $a1}]
}

# Wiring helpers

proc draw::strip_to {dev i y} {
    # Extend a column to y
    variable half
    set x [lindex [dict get $dev strips] $i]
    lassign [dict get $dev strip_y] s1 s2
    set hw [dict get $half strip]
    rect m1 [expr {$x - $hw}] [expr {min($y, $s1)}] [expr {$x + $hw}] [expr {max($y, $s2)}]
    return $x
}

proc draw::pad_to {dev y} {
    # Join the gate pads, extend to y
    lassign [dict get $dev pad] p1 p2 ph
    set gates [dict get $dev gates]
    rect m1 [expr {[lindex $gates 0] - $ph}] $p1 [expr {[lindex $gates end] + $ph}] $p2
    set x [lindex $gates 0]
    rect m1 [expr {$x - $ph}] [expr {min($y, $p1)}] [expr {$x + $ph}] [expr {max($y, $p2)}]
    return $x
}

proc draw::bus {y x1 x2} {
    # Draw a via1-high met2 bus
    variable half
    set h [dict get $half v1_m2_y]
    rect m2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Wells

proc draw::measure_wells {cell wells} {
    # Measure the wells as drawn and check them against the planned outlines
    # Every entry but dnw is a p-well hole in the deep n-well.
    lassign [dict get $wells dnw] x1 y1 x2 y2
    set window [list [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]
    if {![painted $cell nwell {*}$window]} { error "wells: no n-well round the deep n-well" }
    set ring [select_bbox $cell nwell {*}$window]
    foreach got $ring want [list $x1 $y1 $x2 $y2] {
        if {abs($got - $want) > 1e-6} { error "wells: the n-well ring is drawn at {$ring}, not {$x1 $y1 $x2 $y2}" }
    }
    set measured [dict create]
    dict for {name hole} $wells {
        if {$name eq "dnw"} { continue }
        lassign $hole p1 p2 p3 p4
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
        dict set measured $name [list $p1 $p2 $p3 $p4]
    }
    dict set measured dnw $ring
    return $measured
}

proc draw::well_params {cell wells prefix} {
    # Convert the measured rectangles to SPICE units (m2 and m)
    set out {}
    dict for {name box} [measure_wells $cell $wells] {
        lassign $box x1 y1 x2 y2
        set w [expr {$x2 - $x1}]
        set h [expr {$y2 - $y1}]
        lappend out ${prefix}${name}_area [expr {$w * $h * 1e-12}] ${prefix}${name}_perim [expr {2 * ($w + $h) * 1e-6}]
    }
    return $out
}

proc draw::write_wells {path cell note params} {
    set f [open $path w]
    puts $f "* generated by layout/$cell.tcl from the drawn wells of $cell; do not edit"
    foreach line $note { puts $f "* $line" }
    puts $f ".param [join [lmap {k v} $params { format %s=%.6e $k $v }] { }]"
    close $f
}

# Run

proc draw::build {cell keys generator note {prefix ""}} {
    # Draw a cell and write its GDS and wells
    # prefix goes before each well parameter's name, so that the benches can include the wells
    # files of several cells.
    variable extent
    set sizes [read_sizes $cell $keys]
    set extent [read_extent]
    set out [file join build layout]
    file mkdir $out

    # Delete the old GDS and wells first, so that a failed run leaves no stale drawing to be checked.
    file delete -force [file join $out $cell.gds] [file join $out $cell.wells.spice]

    # Draw the cell
    lassign [{*}$generator $sizes] W H wells

    # Flatten before writing, so that Magic derives HVI over the whole cell at once. Per cell, the
    # kit cells' HVI and the parent's disagree at their borders and can leave hvi.2a gaps.
    foreach inst [cellname list childinst $cell] { flatten -doinplace $inst }
    gds write [file join $out $cell.gds]
    puts [format "%s: width_um = %.3f height_um = %.3f area_um2 = %.1f" $cell $W $H [expr {$W * $H}]]

    # Write the wells for the benches' junction diodes
    set params [well_params $cell $wells $prefix]
    write_wells [file join $out $cell.wells.spice] $cell $note $params
    puts "$cell: wells [join [lmap {k v} $params { format "%s = %.4e" $k $v }] {, }]"
}
