# report: predictions as `name = value unit` lines, and a table of each prediction beside its
# simulated figure and their error, per corner and view (architecture 4).
package require csv
namespace eval report {}

# Lines `name = value unit` of a figures dict (name -> {value unit why}).
proc report::lines {figures} {
    set out {}
    dict for {name f} $figures {
        lassign $f value unit
        lappend out [string trimright [format "%s = %.6g %s" $name $value $unit]]
    }
    return [join $out \n]
}

# Simulated figures from a CSV with the header name,corner,view,value: a list of dicts.
# A missing file, a wrong header, a short line or a value that is no number is an error.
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

# The error of a prediction against a simulated figure, in % of the simulated one.
proc report::error_pct {predicted simulated} {
    if {$simulated == 0} {
        return -code error "report: a simulated figure of 0 leaves the error undefined"
    }
    return [expr {100.0 * ($predicted - $simulated) / $simulated}]
}

# A markdown table: each simulated row beside the prediction for its corner. PREDICTIONS is a
# dict corner -> figures dict. A simulated figure with no prediction is an error, not a blank.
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
