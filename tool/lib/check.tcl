# Design check
namespace eval check {}

# Compute the margins at one corner
# The trip room and budget come from predict::figures in mV and are turned into V here.
proc check::margins {figures} {
    set room [lindex [dict get $figures trip_room] 0]
    set budget [lindex [dict get $figures trip_budget] 0]
    set v_out [lindex [dict get $figures v_out_load] 0]
    set v_trip [lindex [dict get $figures v_trip] 0]
    return [dict create \
        trip_budget_margin [expr {($room - $budget) / 1e3}] \
        regulation_reach_margin [expr {$v_out - $v_trip}]]
}

# Judge each margin at its worst corner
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

# Format the verdict lines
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
