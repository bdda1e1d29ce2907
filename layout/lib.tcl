# Layout generator library

namespace eval layout {
    namespace export params_file read_entry grid grid_up um setbox rect via edit select_window \
        select_bbox painted cell_bbox

    # Cuts are drawn at the smallest size that the kit's sky130::viaN_draw procs accept. The half
    # extents below are those of the metal that these procs and the transistor generator paint.
    variable cut [dict create licon 0.17 via1 0.26 via2 0.28 via3 0.32]
    variable half [dict create]
    dict set half strip   0.115 ;# source/drain column met1, licon/2 + met1.4
    dict set half v1_m1_x 0.18  ;# via1_draw, met1 0.05 left and right
    dict set half v1_m1_y 0.13  ;# via1_draw, met1 as tall as the cut
    dict set half v1_m2_y 0.18  ;# via1_draw, met2 0.05 above and below
    dict set half v2_m2_y 0.19  ;# via2_draw, met2 0.05 above and below
    dict set half v2_m3_x 0.19  ;# via2_draw, met3 0.05 left and right
    dict set half v2_m3_y 0.165 ;# and 0.025 above and below
    dict set half v3_m3_x 0.21  ;# via3_draw, met3 0.05 left and right
    dict set half v3_m4   0.165 ;# via3_draw, met4 0.005 all round
}

# Inputs

proc layout::params_file {} {
    # Look beside the script, then in the working directory
    set here [file dirname [file normalize [info script]]]
    foreach path [list [file join $here .. design vpp_pump.params] [file join design vpp_pump.params]] {
        if {[file readable $path]} { return [file normalize $path] }
    }
    error "no readable design/vpp_pump.params beside [info script] or under [pwd]"
}

proc layout::read_entry {cell keys} {
    # Read one cell's sizes and require each key as a number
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

# Drawing

proc layout::grid {v} {
    # Snap to the 5 nm grid
    return [expr {round($v / 0.005) * 0.005}]
}

proc layout::grid_up {v} {
    return [expr {ceil($v / 0.005 - 1e-6) * 0.005}]
}

proc layout::um {v} {
    return "[format %.3f [grid $v]]um"
}

proc layout::setbox {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc layout::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc layout::via {kind x y} {
    # Draw one cut with the kit's enclosures
    variable cut
    set h [expr {[dict get $cut $kind] / 2.0}]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::${kind}_draw
}

# Measuring

proc layout::edit {cellname} {
    # Select the cell to move the box tool into it
    load $cellname
    select top cell
    select clear
}

proc layout::select_window {cellname layers x1 y1 x2 y2} {
    # Select layers in a window of a cell
    load $cellname
    select top cell
    setbox $x1 $y1 $x2 $y2
    select clear
    select area $layers
}

proc layout::select_bbox {cellname layers x1 y1 x2 y2} {
    # Measure layers in a window of a cell
    select_window $cellname $layers $x1 $y1 $x2 $y2
    set b [select bbox]
    select clear
    set out {}
    foreach v $b { lappend out [magic::i2u $v] }
    return $out
}

proc layout::painted {cellname layers x1 y1 x2 y2} {
    # Test for paint in a window, because an empty selection still has a bounding box
    select_window $cellname $layers $x1 $y1 $x2 $y2
    set found [llength [lindex [what -list] 0]]
    select clear
    return [expr {$found > 0}]
}

proc layout::cell_bbox {cellname} {
    load $cellname
    select top cell
    set out {}
    foreach v [box values] { lappend out [magic::i2u $v] }
    select clear
    return $out
}
