# Prediction report
package require csv
namespace eval report {
    # Map each simulated figure to the row that allows its prediction error
    # The stage drop is a term of the open-loop output, so it takes predict_vout's limit.
    variable limit_rows {stage_drop predict_vout v_out_load predict_vout ripple_open predict_ripple}

    # A miss of the schematic view is named FIGURE_CORNER and one of another view
    # FIGURE_CORNER_VIEW
    variable views {schematic extracted}
}

# Format the prediction lines
proc report::lines {figures} {
    set out {}
    dict for {name f} $figures {
        lassign $f value unit
        lappend out [string trimright [format "%s = %.6g %s" $name $value $unit]]
    }
    return [join $out \n]
}

# Check a decimal number
proc report::number {value} {
    set value [string trim $value]
    set why [ngspice::not_a_number $value]
    if {$why ne ""} {
        return -code error "'$value' is $why"
    }
    return [scan $value %g]
}

# Read the simulated figures
proc report::read_simulated {path} {
    if {![file isfile $path] || ![file readable $path]} {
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
        if {[catch {number $value} message]} {
            return -code error "report: $path line $n: value of $name $message"
        }
        lappend rows [dict create name $name corner $corner view $view value $value]
    }
    if {[llength $rows] == 0} {
        return -code error "report: $path holds no simulated figure"
    }
    return $rows
}

# Read the miss:report rows of the pending list into NAME -> reason
proc report::read_pending {path} {
    if {![file isfile $path] || [catch {open $path} f]} {
        return -code error "report: cannot read the pending list $path"
    }
    set text [read $f]
    close $f
    set misses [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*miss:report\M} $line]} {
            continue
        }
        if {![regexp {^miss:report:([a-z][a-z0-9_]*)\s+(\S.*)$} $line -> name reason]} {
            return -code error "report: $path line $n is no miss:report:FIGURE_CORNER row with a reason: $line"
        }
        if {[dict exists $misses $name]} {
            return -code error "report: $path lists miss:report:$name twice (line $n)"
        }
        dict set misses $name [string trim $reason]
    }
    return $misses
}

# Get each figure's row and allowed error from the specification
proc report::limits {spec} {
    variable limit_rows
    set out [dict create]
    dict for {figure row} $limit_rows {
        if {![dict exists $spec rows $row max]} {
            return -code error "report: the specification has no row $row with a max, which limits the error of $figure"
        }
        if {[catch {number [dict get $spec rows $row max]} message]} {
            return -code error "report: the max of row $row $message"
        }
        dict set out $figure [list $row [dict get $spec rows $row max]]
    }
    return $out
}

# Name a miss from its figure, corner and view
proc report::miss_name {figure corner view} {
    if {$view eq "schematic"} {
        return ${figure}_$corner
    }
    return ${figure}_${corner}_$view
}

# Find the view of a miss name
proc report::view_of {name} {
    variable views
    foreach view [lrange $views 1 end] {
        if {[string match *_$view $name]} {
            return $view
        }
    }
    return schematic
}

# Compute the prediction error
proc report::error_pct {predicted simulated} {
    if {$simulated == 0} {
        return -code error "report: a simulated figure of 0 leaves the error undefined"
    }
    return [expr {100.0 * ($predicted - $simulated) / $simulated}]
}

# Get the prediction of one simulated figure
proc report::predicted {predictions name corner} {
    if {![dict exists $predictions $corner]} {
        return -code error "report: no prediction at corner $corner (for $name)"
    }
    if {![dict exists $predictions $corner $name]} {
        return -code error "report: the tool predicts no figure $name"
    }
    return [dict get $predictions $corner $name]
}

# Build the comparison table
proc report::table {predictions simulated} {
    set out [list "| figure | corner | view | predicted | simulated | error % |" "|---|---|---|---|---|---|"]
    foreach row $simulated {
        dict with row {
            lassign [predicted $predictions $name $corner] p unit
            lappend out [format "| %s (%s) | %s | %s | %.4g | %.4g | %+.1f |" \
                $name $unit $corner $view $p $value [error_pct $p $value]]
        }
    }
    return [join $out \n]
}

# Judge each error against its limit and the listed misses
# Return the verdict lines and the names that fail. A listed miss fails once its figure is within
# the limit or absent from the table, so that the pending list stays true. A listed miss of a view
# that the table does not hold is left to the report of that view.
proc report::verdict {predictions simulated limits misses pending} {
    variable views
    set lines {}
    set failed {}
    set seen [dict create]
    set table_views {}
    set within 0
    set listed 0
    foreach row $simulated {
        dict with row {}

        # Check the view, the name and the limit
        if {$view ni $views} {
            return -code error "report: $name at $corner has the view '$view', not one of: [join $views {, }]"
        }
        set key [miss_name $name $corner $view]
        if {[dict exists $seen $key]} {
            return -code error "report: the table holds $name at $corner ($view) twice"
        }
        dict set seen $key 1
        if {$view ni $table_views} {
            lappend table_views $view
        }
        if {![dict exists $limits $name]} {
            return -code error "report: no row of the specification limits the error of $name"
        }
        lassign [dict get $limits $name] limit_row limit

        # Compare the error with its limit
        set e [error_pct [lindex [predicted $predictions $name $corner] 0] $value]
        set shown [format "%+.1f %% against at most %s %% of %s" $e $limit $limit_row]
        if {abs($e) <= $limit} {
            incr within
            if {[dict exists $misses $key]} {
                lappend lines "FAIL miss:report:$key is listed but is within its limit ($shown), so drop its row from $pending"
                lappend failed $key
            }
        } elseif {[dict exists $misses $key]} {
            incr listed
            lappend lines "miss $key: $shown, listed in $pending"
        } else {
            lappend lines "FAIL $key: $shown, not listed in $pending"
            lappend failed $key
        }
    }

    # Fail the listed misses that the table does not hold
    dict for {key reason} $misses {
        set view [view_of $key]
        if {$view ni $table_views} {
            lappend lines "note miss:report:$key is not judged here: the table holds no $view figure"
        } elseif {![dict exists $seen $key]} {
            lappend lines "FAIL miss:report:$key is listed but the table holds no such figure and corner, so drop or rename its row in $pending"
            lappend failed $key
        }
    }
    lappend lines "report: [llength $simulated] figures, $within within their limits, $listed listed miss(es), [llength $failed] failed"
    return [list [join $lines \n] $failed]
}
