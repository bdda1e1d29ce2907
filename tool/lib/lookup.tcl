# Grid lookup for the device tables
namespace eval lookup {}

# Find a corner's table folder, listing the corners built if it is missing
proc lookup::corner_dir {who outdir corner} {
    set dir [file join $outdir $corner]
    if {![file isdirectory $dir]} {
        set built {}
        foreach d [glob -nocomplain -type d -directory $outdir *] {
            if {[file tail $d] ne "runs"} { lappend built [file tail $d] }
        }
        set built [lsort $built]
        return -code error "$who: no tables for corner \"$corner\" under $outdir (built:\
            [expr {[llength $built] ? [join $built {, }] : "none"}])"
    }
    return $dir
}

# Find the index of VALUE in GRID within EPS (WHERE names the table)
proc lookup::exact {who grid value eps what unit where} {
    if {[string is double -strict $value]} {
        set i 0
        foreach g $grid {
            if {abs($g - $value) <= $eps} { return $i }
            incr i
        }
    }
    return -code error "$who: $what $value $unit is not in $where ($what [join $grid {, }] $unit)"
}

# Bracket VALUE in GRID as {i t}, t the fraction from GRID(i) to GRID(i+1) in the interpolation's
# own scale (LOG 1 for logarithms). A value outside the grid is an error, not a clamp to the edge.
proc lookup::bracket {who grid value eps what unit where {log 0}} {
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {![string is double -strict $value] || ($log && $value <= 0)} {
        return -code error "$who: $what '$value' is no number inside $where"
    }

    # Scale and check the range
    set x [scaled $value $log]
    set g [lmap v $grid {scaled $v $log}]
    if {$x < [lindex $g 0] - $eps || $x > [lindex $g end] + $eps} {
        return -code error "$who: $what $value $unit is outside the table's range $lo to $hi\
            $unit of $where"
    }

    # Find the interval
    set n [llength $g]
    for {set i 0} {$i < $n - 1} {incr i} {
        if {abs($x - [lindex $g $i]) <= $eps} { return [list $i 0] }
        if {$x < [lindex $g [expr {$i + 1}]] - $eps} {
            set a [lindex $g $i]
            return [list $i [expr {($x - $a) / ([lindex $g [expr {$i + 1}]] - $a)}]]
        }
    }
    # Return the last interval's end at the top
    return [list [expr {$n - 2}] 1.0]
}

# Scale a value for interpolation
proc lookup::scaled {v log} {
    if {$log} { return [expr {log($v)}] }
    return [expr {double($v)}]
}
