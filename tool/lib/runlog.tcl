# Bench log reader
namespace eval runlog {
    # Match a printed figure, as print writes it or as meas writes it with its window after it
    variable line_pattern {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)((?:\s+[a-z]+=\s*\S+)*)\s*$}
}

# Read one figure that a run printed exactly once
# A line that starts with the name but is no `name = number` line is garbled, because a failed
# measure prints its name with another text after it.
proc runlog::figure {path name} {
    variable line_pattern
    if {![file isfile $path]} {
        return -code error "runlog: no run log $path"
    }
    if {[catch {open $path} f]} {
        return -code error "runlog: cannot read $path"
    }
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} {
        return -code error "runlog: $path is empty"
    }
    set found {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp "^\\s*[string map {. \\.} $name](\\s|=|$)" $line]} {
            continue
        }
        if {![regexp $line_pattern $line -> printed value]} {
            return -code error "runlog: $path line $n is garbled: $line"
        }
        if {$printed ne $name} {
            continue
        }
        if {[set why [ngspice::not_a_number $value]] ne ""} {
            return -code error "runlog: $path line $n prints $name = '$value', $why"
        }
        lappend found [list $n $value]
    }
    if {![llength $found]} {
        return -code error "runlog: $path prints no $name"
    }
    if {[llength $found] > 1} {
        return -code error "runlog: $path prints $name [llength $found] times (lines\
            [join [lmap x $found { lindex $x 0 }] {, }])"
    }
    return [scan [lindex $found 0 1] %g]
}
