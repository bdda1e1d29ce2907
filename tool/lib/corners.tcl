# Worst corner of a figure
namespace eval corners {}

# Pick the worst value against a bound
# A "min" bound makes the least value worst and a "max" bound the greatest. On a tie the first
# corner in the order of VALUES is kept.
proc corners::worst {bound values} {
    if {$bound ni {min max}} {
        return -code error "corners::worst: bound must be min or max, not '$bound'"
    }
    if {[dict size $values] == 0} {
        return -code error "corners::worst: no values to choose from"
    }
    set pick {}
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            return -code error "corners::worst: value '$value' of corner $corner is no number"
        }
        if {$pick eq "" || [worse $bound $value [lindex $pick 1]]} {
            set pick [list $corner $value]
        }
    }
    return $pick
}

# Compare two values against a bound
proc corners::worse {bound a b} {
    if {$bound eq "min"} {
        return [expr {$a < $b}]
    }
    return [expr {$a > $b}]
}

# Pick the worst for each bound of a row
proc corners::worst_for_row {row values} {
    set picks {}
    foreach bound {min max} {
        if {[dict exists $row $bound]} {
            dict set picks $bound [worst $bound $values]
        }
    }
    if {[dict size $picks] == 0} {
        return -code error "corners::worst_for_row: the row has neither min nor max"
    }
    return $picks
}
