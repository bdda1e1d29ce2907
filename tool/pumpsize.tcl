#!/usr/bin/env tclsh
# pumpsize: the charge-pump sizing tool of wimble-pump (architecture 4).
#   tclsh tool/pumpsize.tcl predict --spec FILE --corner NAME
#   tclsh tool/pumpsize.tcl report  --spec FILE --simulated CSV
#   tclsh tool/pumpsize.tcl check   --spec FILE
# FILE is a limits file (signoff/*.limits.toml) or the JSON that `make spec` makes of one.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach lib {spec corners dickson inputs predict report check} {
    source [file join $root tool lib $lib.tcl]
}
set design_name vpp_pump

proc usage {} {
    return "usage: tclsh tool/pumpsize.tcl predict --spec FILE --corner NAME\n       tclsh tool/pumpsize.tcl report --spec FILE --simulated CSV\n       tclsh tool/pumpsize.tcl check --spec FILE"
}

# Options --name value into a dict; an unknown or valueless option is an error.
proc options {argv allowed} {
    set opts [dict create]
    while {[llength $argv]} {
        set argv [lassign $argv key]
        set name [string range $key 2 end]
        if {![string match --* $key] || $name ni $allowed} {
            return -code error "unknown option '$key' (this command takes: --[join $allowed { --}])"
        }
        if {![llength $argv]} {
            return -code error "option $key needs a value"
        }
        set argv [lassign $argv value]
        dict set opts $name $value
    }
    foreach name $allowed {
        if {![dict exists $opts $name]} {
            return -code error "option --$name is missing"
        }
    }
    return $opts
}

proc load_all {path} {
    global root design_name
    set spec [spec::load $path $root]
    return [list $spec [inputs::load $root $design_name [dict get $spec kit]]]
}

proc main {argv} {
    set argv [lassign $argv command]
    switch -- $command {
        predict {
            set o [options $argv {spec corner}]
            lassign [load_all [dict get $o spec]] spec inputs
            puts [report::lines [predict::figures $spec [dict get $o corner] $inputs]]
        }
        report {
            set o [options $argv {spec simulated}]
            lassign [load_all [dict get $o spec]] spec inputs
            set simulated [report::read_simulated [dict get $o simulated]]
            set predictions [dict create]
            foreach row $simulated {
                set c [dict get $row corner]
                if {![dict exists $predictions $c]} {
                    dict set predictions $c [predict::figures $spec $c $inputs]
                }
            }
            puts [report::table $predictions $simulated]
        }
        check {
            set o [options $argv {spec}]
            lassign [load_all [dict get $o spec]] spec inputs
            set by_corner [dict create]
            foreach c [spec::corner_names $spec] {
                dict set by_corner $c [check::margins [predict::figures $spec $c $inputs]]
            }
            lassign [check::report [check::verdict $by_corner]] text ok
            puts $text
            if {!$ok} {
                return -code error "the design check failed"
            }
        }
        default {
            return -code error [usage]
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "pumpsize: $message"
    exit 1
}
