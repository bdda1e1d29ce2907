# Pump core layout generator

# Load the shared procedures
# Exit with status 1 on any error, because magic -dnull exits 0 after a script error.
if {[catch {source [file join [file dirname [info script]] draw.tcl]} err]} {
    puts stderr "pump_core: $err"
    exit 1
}

namespace eval pump_core {
    namespace path ::draw

    variable cell pump_core
    variable keys {cout_units cout_w cout_l}

    # Subcells and the metal of each port's label
    variable gds [dict create pump_stage build/layout/pump_stage.gds pump_out build/layout/pump_out.gds]
    variable ports [dict create \
        pump_stage {PREV metal2 NODE metal2 NEXT metal2 CLK metal3 VSS metal1} \
        pump_out   {PREV metal2 NODE metal2 CLK metal3 VPP metal4 VSS metal1}]

    # Add the rules of the capacitor array to the shared ones
    variable rule $::draw::rule
    dict set rule m4_space    0.30 ;# met4.2
    dict set rule capm_space  0.84 ;# capm.2a, units side by side on one bottom plate
    dict set rule plate_space 1.20 ;# capm.2b (KLayout), between bottom plates taken 0.14 round the MIM
    dict set rule plate_grow  0.14 ;# capm.3, the bottom plate that capm.2b measures
    dict set rule cap_bottom  0.20 ;# met3 round the MIM, as the kit's generator draws it
    dict set rule cap_contact 0.20 ;# MIM round its contact, as the kit draws it
    dict set rule cap_top     0.005 ;# met4 round the MIM contact, as the kit draws it

    # Floorplan figures of doc/floorplan.rst in the block's frame (um)
    variable plan [dict create]
    dict set plan block_w   295.0
    dict set plan block_h   148.0
    dict set plan edge      2.0   ;# guard ring band at the block's edge
    dict set plan logic_x   32.5  ;# clkgen and comparator column with its ring band
    dict set plan logic_y   45.0  ;# bottom of that column's ring band
    dict set plan strip_top 10.9  ;# top of the divider's strip under the output capacitor
    dict set plan vdd_track 0.6   ;# VDD's met2 left of x1
    dict set plan rail_min  2.0   ;# narrowest clock rail
    dict set plan stub_w    1.6   ;# clock stub in met3, with a row of via3 on its rail
    dict set plan strap_w   0.5   ;# VSS strap and spurs in met1
}

# Inputs

proc pump_core::read_sizes {} {
    variable cell
    variable keys
    set sizes [draw::read_sizes $cell $keys]
    set units [dict get $sizes cout_units]
    if {![string is integer -strict $units] || $units < 1} { error "cout_units = $units is no unit count" }

    # Check the unit against the kit's generator, which gives the model's range
    set limits [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    foreach key {w l} {
        set value [dict get $sizes cout_$key]
        if {$value < [dict get $limits ${key}min] - 1e-9 || $value > [dict get $limits ${key}max] + 1e-9} {
            error "cout_$key = $value is outside the kit's [dict get $limits ${key}min] to [dict get $limits ${key}max] um"
        }
    }

    # Draw the output capacitor's bottom plate on VDD, the only plate drawn so far
    if {![dict exists $sizes cout_plate]} { error "[params_file]: pump_core has no cout_plate" }
    if {[dict get $sizes cout_plate] ne "vdd"} {
        error "cout_plate = [dict get $sizes cout_plate]: only a bottom plate on vdd is drawn"
    }
    return $sizes
}

proc pump_core::read_cell {name} {
    # Read a subcell's GDS and measure its outline, ports and layers
    variable gds
    variable ports
    set path [dict get $gds $name]
    if {![file readable $path]} { error "no readable $path (make layout draws it)" }
    gds read $path
    if {$name ni [cellname list allcells]} { error "$path holds no cell $name" }
    set bb [cell_bbox $name]
    lassign $bb b1 b2 b3 b4
    if {$b3 - $b1 <= 0 || $b4 - $b2 <= 0} { error "$path: $name is empty" }

    # Find each port's label on its metal
    load $name
    select top cell
    select area labels
    set found {}
    foreach entry [lindex [what -list] 1] {
        lassign $entry text layer
        dict lappend found $text $layer
    }
    select clear
    set info [dict create name $name bbox $bb]
    dict for {port layer} [dict get $ports $name] {
        if {![dict exists $found $port]} { error "$path: $name has no label $port" }
        if {$layer ni [dict get $found $port]} {
            error "$path: $name labels $port on [join [dict get $found $port] {, }], not on $layer"
        }
        findlabel $port
        dict set info port $port [lmap v [box values] { magic::i2u $v }]
    }

    # Measure how far each layer keeps inside the outline (left, bottom, right, top)
    foreach layer {m1 m3 m4 mimcap} {
        if {![painted $name $layer {*}$bb]} { error "$path: $name has no $layer" }
        lassign [select_bbox $name $layer {*}$bb] l1 l2 l3 l4
        dict set info inset $layer [list [expr {$l1 - $b1}] [expr {$l2 - $b2}] [expr {$b3 - $l3}] [expr {$b4 - $l4}]]
    }
    return $info
}

# Frames
# A placed cell maps its own (x, y) to the block's as (ox + sx x, oy + sy y). A sideways cell
# (Magic's h) has sx = -1 and an upside-down one (v) sy = -1.

proc pump_core::frame_of {ox oy orient} {
    switch -- $orient {
        v { return [list $ox $oy 1 -1] }
        h { return [list $ox $oy -1 1] }
    }
    error "no orientation $orient"
}

proc pump_core::map {frame x y} {
    lassign $frame ox oy sx sy
    return [list [expr {$ox + $sx * $x}] [expr {$oy + $sy * $y}]]
}

proc pump_core::map_box {frame x1 y1 x2 y2} {
    lassign [map $frame $x1 $y1] a1 b1
    lassign [map $frame $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
}

proc pump_core::frect {frame layer x1 y1 x2 y2} {
    rect $layer {*}[map_box $frame $x1 $y1 $x2 $y2]
}

proc pump_core::fvia {frame kind x y} {
    via $kind {*}[map $frame $x $y]
}

proc pump_core::place_cell {inst info orient ox oy} {
    # Place a subcell by its own origin and name the instance
    lassign [dict get $info bbox] b1 b2 b3 b4
    set frame [frame_of $ox $oy $orient]
    lassign [map_box $frame $b1 $b2 $b3 $b4] x1 y1
    box position [um $x1] [um $y1]
    getcell [dict get $info name] $orient
    identify $inst
    return [dict merge $info [dict create inst $inst frame $frame box [map_box $frame $b1 $b2 $b3 $b4]]]
}

proc pump_core::port_at {placed port} {
    # Return a port's label centre in the block's frame
    lassign [dict get $placed port $port] p1 p2 p3 p4
    return [map [dict get $placed frame] [expr {($p1 + $p3) / 2.0}] [expr {($p2 + $p4) / 2.0}]]
}

proc pump_core::inset {info layer side} {
    return [lindex [dict get $info inset $layer] [lsearch {left bottom right top} $side]]
}

# Wiring

proc pump_core::reaches {placed layer x half bbox what {into 0.01}} {
    # Require a cell's layer at its channel edge, from x - half to x + half in the block's frame
    lassign [dict get $placed frame] ox oy sx sy
    lassign $bbox b1 b2 b3 b4
    set fx [expr {$sx * ($x - $ox)}]
    set name [dict get $placed name]
    set found [painted $name $layer [expr {$fx - $half}] [expr {$b4 - $into}] [expr {$fx + $half}] [expr {$b4 - $into + 0.005}]]
    edit pump_core
    if {!$found} { error "[dict get $placed inst] ($name) has no $what at its channel edge, x = [format %.3f $x]" }
}

proc pump_core::gap_width {left right} {
    # Find the gap that keeps two cells' MIMs and plates apart
    variable rule
    set m3_space [dict get $rule m3_space]
    set capm_m3 [dict get $rule capm_m3]
    set grow [dict get $rule plate_grow]
    set out [expr {$m3_space - [inset $left m3 right] - [inset $right m3 left]}]
    set out [expr {max($out, $capm_m3 - [inset $left m3 right] - [inset $right mimcap left])}]
    set out [expr {max($out, $capm_m3 - [inset $right m3 left] - [inset $left mimcap right])}]
    set plates [expr {[inset $left mimcap right] - $grow + [inset $right mimcap left] - $grow}]
    return [grid_up [expr {max($out, [dict get $rule plate_space] - $plates)}]]
}

proc pump_core::cross_gap {frame gap a1 a2 b1 b2 nets} {
    # Join two facing cells across a gap
    # In the gap's own frame the left cell's edge is x = 0 and the right cell's x = gap. Net A runs
    # from the left cell's port at a1 to the right cell's at a2, net B from the right cell's at b1
    # back to the left cell's at b2. Each net has a met1 track with met2 to the edges, so the two
    # may cross.
    variable rule
    namespace upvar ::draw half half
    set pad_y [dict get $half v1_m2_y]
    set pad_x [dict get $half v1_m1_x]
    set step [expr {2 * $pad_y + [dict get $rule m2_space]}]
    foreach {p q} [list $a1 $b2 $a2 $b1 $a2 $b2] {
        if {abs($p - $q) < $step - 1e-6} { error "ports [format %.3f $p] and [format %.3f $q] are closer than met2 allows in one gap" }
    }
    set xa [expr {$gap / 2.0 - $pad_x - [dict get $rule m1_space] / 2.0}]
    set xb [expr {$gap / 2.0 + $pad_x + [dict get $rule m1_space] / 2.0}]
    foreach {x y1 y2 e1 e2} [list $xa $a1 $a2 0 $gap $xb $b1 $b2 $gap 0] {
        foreach {e y} [list $e1 $y1 $e2 $y2] {
            fvia $frame via1 $x $y
            frect $frame m2 [expr {min($e, $x)}] [expr {$y - $pad_y}] [expr {max($e, $x)}] [expr {$y + $pad_y}]
        }
        frect $frame m1 [expr {$x - $pad_x}] [expr {min($y1, $y2)}] [expr {$x + $pad_x}] [expr {max($y1, $y2)}]
    }

    # Label the nets on their tracks
    foreach net $nets x [list $xa $xb] y1 [list $a1 $b1] y2 [list $a2 $b2] {
        if {$net eq ""} continue
        set y [expr {($y1 + $y2) / 2.0}]
        label_net $net metal1 {*}[map_box $frame [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
    }
}

proc pump_core::gap_needed {} {
    # Find the gap that two met1 tracks with their via1 pads need
    variable rule
    namespace upvar ::draw half half
    return [expr {2 * (2 * [dict get $half v1_m1_x] + [dict get $rule m1_space])}]
}

# Output capacitor

proc pump_core::unit_boxes {x y w l} {
    # Return a unit's MIM, contact and plates from its MIM's lower left corner
    variable rule
    set c [dict get $rule cap_contact]
    set t [expr {$c - [dict get $rule cap_top]}]
    set b [dict get $rule cap_bottom]
    return [dict create \
        capm [list $x $y [expr {$x + $w}] [expr {$y + $l}]] \
        contact [list [expr {$x + $c}] [expr {$y + $c}] [expr {$x + $w - $c}] [expr {$y + $l - $c}]] \
        top [list [expr {$x + $t}] [expr {$y + $t}] [expr {$x + $w - $t}] [expr {$y + $l - $t}]] \
        bottom [list [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $w + $b}] [expr {$y + $l + $b}]]]
}

proc pump_core::draw_cout {rows w l} {
    # Draw the units row by row and join each plate into one sheet
    # rows is a list of {y x1 x2 ...}: a row's MIM bottom and each unit's MIM left edge, left to
    # right. The met3 and met4 of neighbouring units and rows are joined over the gaps.
    set runs {}
    foreach row $rows {
        set y [lindex $row 0]
        set xs [lrange $row 1 end]
        set run {}
        foreach x $xs {
            set u [unit_boxes $x $y $w $l]
            rect mimcap {*}[dict get $u capm]
            rect mimcc {*}[dict get $u contact]
            rect m4 {*}[dict get $u top]
            rect m3 {*}[dict get $u bottom]
        }
        set first [unit_boxes [lindex $xs 0] $y $w $l]
        set last [unit_boxes [lindex $xs end] $y $w $l]
        foreach plate {top bottom} layer {m4 m3} {
            set box [list [lindex [dict get $first $plate] 0] [lindex [dict get $first $plate] 1] \
                [lindex [dict get $last $plate] 2] [lindex [dict get $last $plate] 3]]
            rect $layer {*}$box
            dict set run $plate $box
        }
        lappend runs $run
    }

    # Join each row to the one above where both rows have units
    foreach upper [lrange $runs 0 end-1] lower [lrange $runs 1 end] {
        foreach plate {top bottom} layer {m4 m3} {
            lassign [dict get $upper $plate] u1 u2 u3 u4
            lassign [dict get $lower $plate] v1 v2 v3 v4
            if {min($u3, $v3) <= max($u1, $v1)} { error "two rows of the output capacitor do not overlap at y = [format %.3f $u2]" }
            rect $layer [expr {max($u1, $v1)}] $v4 [expr {min($u3, $v3)}] $u2
        }
    }
    return $runs
}

# Core

proc pump_core::draw {sizes stage out} {
    variable cell
    variable rule
    variable plan
    namespace upvar ::draw half half cut cut
    foreach key [dict keys $plan] { set $key [dict get $plan $key] }
    set cw [dict get $sizes cout_w]
    set cl [dict get $sizes cout_l]
    set units [dict get $sizes cout_units]
    edit $cell

    # Plan the rows
    # The stages' clock plates face a channel between two rows that holds both clock rails: x1 to
    # x4 upside down above it, left to right, and x5 and pump_out x6 sideways below it, right to
    # left. The output capacitor fills the rest of the lower row and the rows beneath.
    lassign [dict get $stage bbox] s1 s2 s3 s4
    lassign [dict get $out bbox] o1 o2 o3 o4
    set W [expr {$s3 - $s1}]
    set g [expr {max([gap_width $stage $stage], [grid_up [gap_needed]])}]
    set g6 [expr {max([gap_width $stage $out], [grid_up [gap_needed]])}]
    set top [expr {$block_h - $edge}]
    set x_left [expr {$logic_x + $vdd_track}]
    set x_right [expr {$x_left + 4 * $W + 3 * $g}]
    set x_end [expr {$block_w - $edge}]
    set b [dict get $rule cap_bottom]
    set capm_m3 [dict get $rule capm_m3]
    set pitch_x [expr {$cw + [dict get $rule capm_space]}]
    set row_gap [grid_up [expr {[dict get $rule plate_space] + 2 * [dict get $rule plate_grow] + 0.01}]]
    set pitch_y [expr {$cl + $row_gap}]

    # Size the channel
    # A stub that crosses the channel to the far rail ends at the foot of its via row, which must
    # stay capm.11 from the far row's MIMs, so the rail is at least that wide.
    set v3 [dict get $half v3_m3_x]
    set via_in 0.01 ;# keeps via3_draw's met4 inside the rail
    set capm_in [expr {min([inset $stage mimcap top], [inset $out mimcap top], [dict get $rule cap_bottom])}]
    set m4_in [expr {min([inset $stage m4 top], [inset $out m4 top])}]
    set m4_gap [expr {[dict get $rule m4_space] - $m4_in}]
    set rail [grid_up [expr {max($rail_min, [dict get $rule capm_m3] - $capm_in + 2 * $v3 + $via_in - $m4_gap)}]]
    set channel [grid_up [expr {2 * $m4_gap + 2 * $rail + [dict get $rule m4_space]}]]

    # Stack the rows of the output capacitor from the divider's strip
    # The lowest row keeps capm.11 from the strip. The lower stage row stands beside the highest row
    # that still lets x5 and x6 clear the row under it, with the rows' tops inside its band, and
    # the channel and the upper row go on top of it.
    set y0 [grid_up [expr {$strip_top + $capm_m3 + $b}]]
    set clear 0
    foreach info [list $stage $out] {
        set clear [expr {max($clear, $capm_m3 - [inset $info m3 bottom], $capm_m3 + $b - [inset $info mimcap bottom])}]
    }
    set low_h [expr {max($s4 - $s2, $o4 - $o2)}]
    set beside -1
    for {set k 0} {1} {incr k} {
        set y [expr {$y0 + $k * $pitch_y}]
        set low [expr {$y + $cl + $b}]
        if {$k > 0} { set low [expr {max($low, $y - $row_gap + $clear + $low_h)}] }
        set low [grid_up $low]
        if {$low + $channel + ($s4 - $s2) > $top + 1e-6} break
        set beside $k
        set edge_low $low
    }
    if {$beside < 0} { error "the stage rows do not fit above a row of the output capacitor in the block" }
    set edge_top [expr {$edge_low + $channel}]

    # Place the stages and the output stage
    # x5 and x6 stand at the block's right end, past x4, with room for the links of n4 and n5, which
    # leaves the lower row's left part to the output capacitor.
    set pad_x [dict get $half v1_m1_x]
    set pad_y [dict get $half v1_m2_y]
    set m1_in [expr {min([inset $stage m1 right], [inset $stage m1 left])}]
    set link_w [expr {2 * [dict get $rule m1_space] + 4 * $pad_x - $m1_in}]
    set x_low [grid [expr {max($x_right, $x_end - $link_w - 0.005)}]]
    set oy_top [expr {$edge_top + $s4}]
    set cells {}
    for {set k 1} {$k <= 4} {incr k} {
        lappend cells [place_cell x$k $stage v [expr {$x_left + ($k - 1) * ($W + $g) - $s1}] $oy_top]
    }
    lappend cells [place_cell x5 $stage h [expr {$x_low + $s1}] [expr {$edge_low - $s4}]]
    set x6_right [expr {$x_low - $W - $g6}]
    lappend cells [place_cell x6 $out h [expr {$x6_right + $o1}] [expr {$edge_low - $o4}]]
    lassign $cells c1 c2 c3 c4 c5 c6
    edit $cell

    # Join the nodes in each gap
    # In row order the left cell's NODE and NEXT face the right cell's PREV and NODE.
    set y_of {{placed port} {
        lassign [dict get $placed port $port] p1 p2 p3 p4
        return [expr {($p2 + $p4) / 2.0}]
    }}
    foreach left [list $c1 $c2 $c3] right [list $c2 $c3 $c4] k {1 2 3} {
        lassign [dict get $left frame] ox oy
        set frame [list [expr {$ox + $s3}] $oy 1 -1]
        cross_gap $frame $g [apply $y_of $left NODE] [apply $y_of $right PREV] \
            [apply $y_of $right NODE] [apply $y_of $left NEXT] [list n$k ""]
    }

    # Join x5 to x6 in x5's vertical frame, since the two cells' outlines differ in height
    set frame [list [expr {$x_low - $W}] [lindex [dict get $c5 frame] 1] -1 1]
    set shift [expr {[lindex [dict get $c6 frame] 1] - [lindex [dict get $c5 frame] 1]}]
    cross_gap $frame $g6 [apply $y_of $c5 NODE] [expr {[apply $y_of $c6 PREV] + $shift}] \
        [expr {[apply $y_of $c6 NODE] + $shift}] [apply $y_of $c5 NEXT] [list "" n6]

    # Link x4 to x5 round the rows' right end
    # n4 runs from x4's NODE to x5's PREV and n5 from x5's NODE to x4's NEXT, each on a met1 track
    # right of x5 with met2 from the cells' edges.
    set track_a [expr {$x_low - $m1_in + [dict get $rule m1_space] + $pad_x}]
    set track_b [expr {$track_a + 2 * $pad_x + [dict get $rule m1_space]}]
    foreach net {n4 n5} x [list $track_a $track_b] \
        from [list [list $c4 NODE] [list $c5 NODE]] to [list [list $c5 PREV] [list $c4 NEXT]] {
        set ys {}
        foreach {placed port} [concat $from $to] {
            lassign [port_at $placed $port] px py
            via via1 $x $py
            rect m2 [lindex [dict get $placed box] 2] [expr {$py - $pad_y}] $x [expr {$py + $pad_y}]
            lappend ys $py
        }
        lassign $ys y1 y2
        rect m1 [expr {$x - $pad_x}] [expr {min($y1, $y2)}] [expr {$x + $pad_x}] [expr {max($y1, $y2)}]
        set ym [expr {($edge_top + $edge_low) / 2.0}]
        label_net $net metal1 [expr {$x - 0.1}] [expr {$ym - 0.1}] [expr {$x + 0.1}] [expr {$ym + 0.1}]
    }

    # Draw the clock rails
    # PHI1 runs next to the upper row and PHI2 next to the lower one.
    set rail_top [expr {$edge_top - $m4_gap}]
    set rail_low [expr {$edge_low + $m4_gap}]
    set rails [dict create \
        PHI1 [list [expr {$rail_top - $rail}] $rail_top] \
        PHI2 [list $rail_low [expr {$rail_low + $rail}]]]
    set phase [dict create x1 PHI1 x2 PHI2 x3 PHI1 x4 PHI2 x5 PHI1 x6 PHI2]

    # Drop a stub from each cell's clock plate to its rail
    # The via row sits on the rail's edge nearer the cell, so a stub to the far rail stops as far
    # from the far row as it can.
    set half_stub [expr {$stub_w / 2.0}]
    set reach [dict create PHI1 $x_left PHI2 $x_left]
    foreach placed $cells {
        set inst [dict get $placed inst]
        set rail_name [dict get $phase $inst]
        lassign [dict get $rails $rail_name] r1 r2
        set x [lindex [port_at $placed CLK] 0]
        set upper [expr {[lindex [dict get $placed frame] 3] < 0}]
        set y_edge [expr {$upper ? $edge_top : $edge_low}]
        set y_via [expr {$upper ? $r2 - $v3 - $via_in : $r1 + $v3 + $via_in}]
        reaches $placed m3 $x $half_stub [dict get $placed bbox] "CLK's met3"
        rect m3 [expr {$x - $half_stub}] [expr {min($y_edge, $y_via - $v3)}] [expr {$x + $half_stub}] [expr {max($y_edge, $y_via + $v3)}]
        setbox [expr {$x - $half_stub + 0.05}] [expr {$y_via - $v3}] [expr {$x + $half_stub - 0.05}] [expr {$y_via + $v3}]
        sky130::via3_draw
        dict set reach $rail_name [expr {max([dict get $reach $rail_name], $x + $half_stub)}]
    }
    dict for {name ys} $rails {
        lassign $ys r1 r2
        rect m4 $logic_x $r1 [dict get $reach $name] $r2
    }

    # Draw the VSS strap with a spur to each cell's edge ring
    set y_strap [expr {($edge_top + $edge_low) / 2.0}]
    set half_strap [expr {$strap_w / 2.0}]
    set strap_end $x_left
    foreach placed $cells {
        set upper [expr {[lindex [dict get $placed frame] 3] < 0}]
        lassign [dict get $placed box] p1 p2 p3 p4
        set into [expr {[inset $placed m1 top] + 0.1}]
        set x [expr {($p1 + $p3) / 2.0}]
        reaches $placed m1 $x $half_strap [dict get $placed bbox] "an edge ring in met1" $into
        set y_end [expr {$upper ? $edge_top + $into : $edge_low - $into}]
        rect m1 [expr {$x - $half_strap}] [expr {min($y_end, $y_strap)}] [expr {$x + $half_strap}] [expr {max($y_end, $y_strap)}]
        set strap_end [expr {max($strap_end, $x + $half_strap)}]
    }
    rect m1 $logic_x [expr {$y_strap - $half_strap}] $strap_end [expr {$y_strap + $half_strap}]

    # List the slots, the lower row's first
    # A row is a list of its MIMs' bottom edge and each MIM's left edge. The row beside x6 comes
    # first, then the rows under it down to the divider's strip, and further rows below the block
    # while units are left over. The units of a row share one plate with capm.2a between them. Rows
    # keep capm.2b apart, although their met3 is joined, because KLayout's capm.2b measures the
    # corners where one row ends short of the next across any gap in met3.
    set x0 [expr {$edge + $b}]
    set x6_left [lindex [dict get $c6 box] 0]
    set x6_clear [expr {max([dict get $rule m3_space], $capm_m3 - [inset $out mimcap right],
        $capm_m3 - $b - [inset $out m3 right],
        [dict get $rule plate_space] + 2 * [dict get $rule plate_grow] - $b - [inset $out mimcap right])}]
    set rows {}
    set slots 0
    set inside 0
    for {set k $beside} {$k >= 0 || $slots < $units} {incr k -1} {
        set y [expr {$y0 + $k * $pitch_y}]
        set x_stop [expr {$k == $beside ? $x6_left - $x6_clear : $x_end}]
        set row [list $y]
        for {set x $x0} {$x + $cw + $b <= $x_stop} {set x [expr {$x + $pitch_x}]} {
            if {$x - $b < $logic_x && $y + $cl + $b > $logic_y} continue
            lappend row $x
        }
        if {[llength $row] < 2} { error "the output capacitor has no room for a unit of $cw x $cl um at y = [format %.3f $y]" }
        lappend rows $row
        incr slots [expr {[llength $row] - 1}]
        if {$k >= 0} { set inside $slots }
    }

    # Fill the slots row by row
    # A row that is not filled takes its right-hand slots if it is the lower row, which puts them
    # next to x6, and otherwise the slots from under the row above's first unit, so that each row
    # overlaps the one above.
    if {[llength [lindex $rows 0]] < 2} { error "no unit of the output capacitor fits beside x6" }
    set left $units
    set filled {}
    foreach row $rows {
        set free [lrange $row 1 end]
        set take [expr {min($left, [llength $free])}]
        if {$take == 0} break
        set start [expr {[llength $free] - $take}]
        if {[llength $filled]} {
            set first [lindex $filled end 1]
            set under 0
            while {$under < [llength $free] && [lindex $free $under] < $first - 1e-6} { incr under }
            set start [expr {min($under, $start)}]
        }
        lappend filled [list [lindex $row 0] {*}[lrange $free $start [expr {$start + $take - 1}]]]
        set left [expr {$left - $take}]
    }
    set runs [draw_cout $filled $cw $cl]

    # Join the bottom plates to VDD and x1's PREV
    # VDD runs in met2 down the left of x1 to a met3 tab on top of the lower row's plate, which
    # reaches 1 um over the plate's corner.
    lassign [dict get [lindex $runs 0] bottom] p1 p2 p3 p4
    set x_vdd [expr {$x_left - [dict get $rule m2_space] - [dict get $half v2_m3_x]}]
    set y_tab [expr {$p4 + [dict get $rule m3_space]}]
    rect m3 [expr {$x_vdd - [dict get $half v2_m3_x]}] [expr {$p4 - 0.1}] [expr {$p1 + 1.0}] [expr {$y_tab + [dict get $half v2_m3_y]}]
    via via2 $x_vdd $y_tab
    lassign [port_at $c1 PREV] px py
    set hv [expr {[dict get $cut via2] / 2.0}]
    rect m2 [expr {$x_vdd - $hv}] $y_tab [expr {$x_vdd + $hv}] [expr {$py + $pad_y}]
    rect m2 [expr {$x_vdd - $hv}] [expr {$py - $pad_y}] $x_left [expr {$py + $pad_y}]

    # Join the top plates to x6's VPP
    lassign [dict get [lindex $runs 0] top] t1 t2 t3 t4
    lassign [dict get $c6 port VPP] q1 q2 q3 q4
    lassign [map_box [dict get $c6 frame] $q1 $q2 $q3 $q4] w1 w2 w3 w4
    if {$w2 < $t2 || $w4 > $t4} { error "x6's VPP (y [format %.3f $w2] to [format %.3f $w4]) does not face the output capacitor's top plates" }
    rect m4 $t3 $w2 $w3 $w4

    # Label the ports in the symbol's order
    set tag 0.2
    label_net VDD metal2 [expr {$x_vdd - $hv}] [expr {$y_strap - $tag}] [expr {$x_vdd + $hv}] [expr {$y_strap + $tag}] 1
    set index 2
    dict for {name ys} $rails {
        lassign $ys r1 r2
        label_net $name metal4 $logic_x $r1 [expr {$logic_x + $tag}] $r2 $index
        incr index
    }
    label_net VPP metal4 $t3 $w2 [expr {$t3 + $tag}] $w4 4
    label_net VSS metal1 $logic_x [expr {$y_strap - $half_strap}] [expr {$logic_x + $tag}] [expr {$y_strap + $half_strap}] 5

    # Return the figures that main prints
    set boxes {}
    foreach placed $cells { lappend boxes [dict get $placed inst] [dict get $placed name] [dict get $placed box] }
    set plates {}
    foreach run $runs row $filled { lappend plates [expr {[llength $row] - 1}] [dict get $run bottom] }
    return [dict create units $units inside $inside channel [list $edge_low $edge_top] rail $rail \
        gaps [list $g $g6] boxes $boxes plates $plates]
}

proc pump_core::main {} {
    variable cell
    set sizes [read_sizes]
    set out [file join build layout]
    file mkdir $out

    # Delete the old GDS first, so that a failed run leaves no stale drawing to be checked.
    file delete -force [file join $out $cell.gds]

    # Read the subcells and draw the core
    set stage [read_cell pump_stage]
    set output [read_cell pump_out]
    cellname create $cell
    set figures [draw $sizes $stage $output]

    # Flatten before writing, so that Magic derives HVI over the whole core at once
    foreach inst [cellname list childinst $cell] { flatten -doinplace $inst }
    gds write [file join $out $cell.gds]
    lassign [cell_bbox $cell] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    puts [format "%s: width_um = %.3f height_um = %.3f area_um2 = %.1f" $cell $w $h [expr {$w * $h}]]
    puts [format "%s: box %.3f %.3f %.3f %.3f in the block's frame" $cell $x1 $y1 $x2 $y2]
    foreach {inst name box} [dict get $figures boxes] {
        puts [format "%s: %s (%s) at %.3f %.3f %.3f %.3f" $cell $inst $name {*}$box]
    }
    lassign [dict get $figures channel] c1 c2
    puts [format "%s: clock channel y %.3f to %.3f, rails %.3f um, gaps %.3f um between stages and %.3f um before x6" \
        $cell $c1 $c2 [dict get $figures rail] {*}[dict get $figures gaps]]
    set units [dict get $figures units]
    set inside [dict get $figures inside]
    foreach {count box} [dict get $figures plates] {
        puts [format "%s: C_out row of %d at %.3f %.3f %.3f %.3f" $cell $count {*}$box]
    }
    puts "$cell: C_out $units units, room for $inside in the block, [expr {max(0, $units - $inside)}] below it"
}

# Exit with status 1 on any error, because magic -dnull exits 0 after a script error.
if {[catch {pump_core::main} err]} {
    puts stderr "pump_core: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: DONE pump_core"
quit -noprompt
