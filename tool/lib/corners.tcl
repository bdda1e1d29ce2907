# corners: the worst corner of each figure. Sizing is done against these (architecture 4): the
# least value where a row has a lower bound, the greatest where it has an upper bound.
namespace eval corners {}

# The worst of VALUES (a dict corner -> number) against a bound of kind BOUND ("min": a lower
# bound, so the least value is worst; "max": an upper bound, so the greatest). Returns
# {corner value}; on a tie the first corner in VALUES' order.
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

# Whether value A is worse than B against a bound of kind BOUND.
proc corners::worse {bound a b} {
    if {$bound eq "min"} {
        return [expr {$a < $b}]
    }
    return [expr {$a > $b}]
}

# The worst corner for each bound a specification row has: a dict bound -> {corner value}.
# ROW is a row dict of spec::load (it has min, max or both).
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
