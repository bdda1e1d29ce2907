# lookup: where a value sits in a table's grid, for the device tables (gmid, devices). Inside the
# grid only: a value off the grid where an exact one is needed, or outside its range, is an
# error naming the value, the grid and the table (design review DR-09), never a clamp.
namespace eval lookup {}

# The folder of CORNER's tables under OUTDIR; an error listing the corners built if it is missing.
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

# The index of VALUE in GRID within EPS. WHERE names the table for the error.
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

# {i t}: VALUE lies at fraction t from GRID(i) to GRID(i+1), t 0 on a grid point (within EPS,
# in the interpolation's own scale); LOG 1 interpolates in the logarithm.
proc lookup::bracket {who grid value eps what unit where {log 0}} {
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {![string is double -strict $value] || ($log && $value <= 0)} {
        return -code error "$who: $what '$value' is no number inside $where"
    }
    set x [scaled $value $log]
    set g [lmap v $grid {scaled $v $log}]
    if {$x < [lindex $g 0] - $eps || $x > [lindex $g end] + $eps} {
        return -code error "$who: $what $value $unit is outside the table's range $lo to $hi\
            $unit of $where"
    }
    set n [llength $g]
    for {set i 0} {$i < $n - 1} {incr i} {
        if {abs($x - [lindex $g $i]) <= $eps} { return [list $i 0] }
        if {$x < [lindex $g [expr {$i + 1}]] - $eps} {
            set a [lindex $g $i]
            return [list $i [expr {($x - $a) / ([lindex $g [expr {$i + 1}]] - $a)}]]
        }
    }
    # The top of the grid: the last interval's end.
    return [list [expr {$n - 2}] 1.0]
}

proc lookup::scaled {v log} {
    if {$log} { return [expr {log($v)}] }
    return [expr {double($v)}]
}
