# Prediction report
package require csv
namespace eval report {}

# Format the prediction lines
proc report::lines {figures} {
    set out {}
    dict for {name f} $figures {
        lassign $f value unit
        lappend out [string trimright [format "%s = %.6g %s" $name $value $unit]]
    }
    return [join $out \n]
}

# Read the simulated figures
proc report::read_simulated {path} {
    if {![file readable $path]} {
        return -code error "report: cannot read $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[csv::split [lindex $lines 0]] ne {name corner view value}} {
        return -code error "report: $path does not start with the header name,corner,view,value"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [csv::split $line]
        if {[llength $fields] != 4} {
            return -code error "report: $path line $n has [llength $fields] fields, not 4: $line"
        }
        lassign $fields name corner view value
        if {![string is double -strict $value]} {
            return -code error "report: $path line $n: value '$value' of $name is no number"
        }
        lappend rows [dict create name $name corner $corner view $view value $value]
    }
    if {[llength $rows] == 0} {
        return -code error "report: $path holds no simulated figure"
    }
    return $rows
}

# Compute the prediction error
proc report::error_pct {predicted simulated} {
    if {$simulated == 0} {
        return -code error "report: a simulated figure of 0 leaves the error undefined"
    }
    return [expr {100.0 * ($predicted - $simulated) / $simulated}]
}

# Build the comparison table
proc report::table {predictions simulated} {
    set out [list "| figure | corner | view | predicted | simulated | error % |" "|---|---|---|---|---|---|"]
    foreach row $simulated {
        dict with row {
            if {![dict exists $predictions $corner]} {
                return -code error "report: no prediction at corner $corner (for $name)"
            }
            if {![dict exists $predictions $corner $name]} {
                return -code error "report: the tool predicts no figure $name"
            }
            lassign [dict get $predictions $corner $name] p unit
            lappend out [format "| %s (%s) | %s | %s | %.4g | %.4g | %+.1f |" \
                $name $unit $corner $view $p $value [error_pct $p $value]]
        }
    }
    return [join $out \n]
}
