# Open-loop bench predictions
namespace eval openloop {
    variable header {corner vdd_v vout_open_v ripple_open_mv}

    # Supplies closer than this are one supply, because signoff passes VDD as the row writes it
    variable vdd_tolerance 1e-6
}

# List the supplies of each corner as {corner vdd}
# Each corner is taken at its own supply and at the least supply that the design must see, the
# corners' least VDD less the line step.
proc openloop::supplies {spec step} {
    set names [spec::corner_names $spec]
    set least ""
    foreach name $names {
        set vdd [dict get [spec::corner $spec $name] vdd]
        if {$least eq "" || $vdd < $least} { set least $vdd }
    }
    set least [expr {$least - $step}]
    set out {}
    foreach name $names {
        set vdd [dict get [spec::corner $spec $name] vdd]
        lappend out [list $name $vdd]
        if {abs($vdd - $least) > 1e-9} {
            lappend out [list $name $least]
        }
    }
    return $out
}

# Predict the open bench's figures at each corner and supply
proc openloop::rows {spec inputs tables} {
    set step [inputs::number $inputs choice line_step_v]
    set rows {}
    foreach pair [supplies $spec $step] {
        lassign $pair corner vdd
        set f [predict::figures $spec $corner $inputs $tables $vdd]
        lappend rows [list $corner $vdd [lindex [dict get $f v_out_load] 0] \
            [lindex [dict get $f ripple_open] 0]]
    }
    return $rows
}

# Format the predictions file
proc openloop::text {rows comments} {
    variable header
    set lines [lmap c $comments { string cat "# " $c }]
    set table [list $header]
    foreach r $rows {
        lassign $r corner vdd vout ripple
        lappend table [list $corner [format %.3f $vdd] [format %.6f $vout] [format %.4f $ripple]]
    }
    lappend lines {*}[size::columns $table 0]
    return [join $lines \n]\n
}

# Read a predictions file as a list of {corner vdd vout ripple}
proc openloop::read {path} {
    variable header
    variable vdd_tolerance
    if {![file isfile $path] || [catch {open $path} f]} {
        return -code error "openloop: cannot read the predictions $path"
    }
    set text [::read $f]
    close $f
    set rows {}
    set seen_header 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$seen_header} {
            if {$fields ne $header} {
                return -code error "openloop: $path line $n is not the header '$header': $line"
            }
            set seen_header 1
            continue
        }
        if {[llength $fields] != 4} {
            return -code error "openloop: $path line $n has [llength $fields] fields, not 4: $line"
        }
        lassign $fields corner vdd vout ripple
        if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
            return -code error "openloop: $path line $n: '$corner' is no corner name"
        }
        foreach {what v} [list vdd $vdd vout_open $vout ripple_open $ripple] {
            if {[set why [ngspice::not_a_number $v]] ne ""} {
                return -code error "openloop: $path line $n: $what '$v' is $why"
            }
        }
        foreach r $rows {
            if {[lindex $r 0] eq $corner && abs([lindex $r 1] - $vdd) <= $vdd_tolerance} {
                return -code error "openloop: $path line $n gives $corner at $vdd V a second time"
            }
        }
        lappend rows [list $corner [scan $vdd %g] [scan $vout %g] [scan $ripple %g]]
    }
    if {!$seen_header} {
        return -code error "openloop: $path has no header '$header'"
    }
    if {![llength $rows]} {
        return -code error "openloop: $path holds no prediction"
    }
    return $rows
}

# Find the prediction of one corner and supply as {vout ripple}
proc openloop::lookup {rows path corner vdd} {
    variable vdd_tolerance
    if {[ngspice::not_a_number $vdd] ne ""} {
        return -code error "openloop: the supply '$vdd' is no number"
    }
    foreach r $rows {
        lassign $r c v vout ripple
        if {$c eq $corner && abs($v - $vdd) <= $vdd_tolerance} {
            return [list $vout $ripple]
        }
    }
    set held [lmap r $rows { format "%s %g V" [lindex $r 0] [lindex $r 1] }]
    return -code error "openloop: $path has no prediction for $corner at $vdd V (it holds [join $held {, }])"
}

# Compute the prediction error in percent of the simulated figure
proc openloop::error_pct {predicted simulated} {
    if {$simulated == 0} {
        return -code error "openloop: a simulated figure of 0 leaves the error undefined"
    }
    return [expr {100.0 * abs($predicted - $simulated) / abs($simulated)}]
}
