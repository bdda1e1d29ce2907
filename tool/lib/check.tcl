# check: the design check (architecture 4, make check-design). From the sizes as written and
# the design's inputs, at every corner of the specification: the trip budget (2.2 sigma of the
# trip point, the ripple and one late transfer, DR-08) fits between the trip point and the
# nearer edge of the band, and the pump reaches the trip point at the corner's load. The worst
# corner of each margin decides; a margin under zero fails.
namespace eval check {}

# The margins at one corner, from predict::figures: name -> value, in V.
proc check::margins {figures} {
    set room [lindex [dict get $figures trip_room] 0]
    set budget [lindex [dict get $figures trip_budget] 0]
    set v_out [lindex [dict get $figures v_out_load] 0]
    set v_trip [lindex [dict get $figures v_trip] 0]
    return [dict create \
        trip_budget_margin [expr {($room - $budget) / 1e3}] \
        regulation_reach_margin [expr {$v_out - $v_trip}]]
}

# The verdict over corners: BY_CORNER is corner -> margins dict. Returns a list of
# {item corner value pass} for each margin, at its worst (least) corner.
proc check::verdict {by_corner} {
    set items {}
    set first [lindex [dict keys $by_corner] 0]
    foreach item [dict keys [dict get $by_corner $first]] {
        set values [dict create]
        dict for {corner margins} $by_corner {
            dict set values $corner [dict get $margins $item]
        }
        lassign [corners::worst min $values] corner value
        lappend items [list $item $corner $value [expr {$value >= 0}]]
    }
    return $items
}

# Lines of the verdict, and whether all passed.
proc check::report {items} {
    set lines {}
    set ok 1
    foreach it $items {
        lassign $it item corner value pass
        lappend lines [format "check: %s = %.4f V at %s (at least 0) %s" $item $value $corner [expr {$pass ? "PASS" : "FAIL"}]]
        if {!$pass} { set ok 0 }
    }
    return [list [join $lines \n] $ok]
}
