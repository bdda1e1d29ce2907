# Schematic simulation
namespace eval simulate {
    # List the benches and their figures
    # An empty iload_row runs the bench at the corner's iload, and a row name runs it at that
    # row's `at` load. Each printed figure maps to the prediction it is compared with.
    variable benches {
        stage {iload_row load45_min figures {vms_drop_mv stage_drop}}
        open {iload_row "" figures {vout_open v_out_load ripple_open_mv ripple_open}}
    }

    # List the benches of signoff's extracted runs and their figures, mapped as above
    variable extracted {
        open {vout_open v_out_load ripple_open_mv ripple_open}
    }
}

# Build the deck of one bench
# Keep the title line of the bench first, because SPICE reads the first line of a deck as its
# title and never as a statement.
proc simulate::deck {root bench corner_name corner iload cout netlists} {
    set f [open [file join $root benches $bench.spice]]
    set lines [split [read $f] \n]
    close $f
    set out [list [lindex $lines 0] [ngspice::header [dict merge $corner [list name $corner_name]]]]
    set p [dict get $corner params]
    lappend out [format ".param vdd=%s iload=%s cload=%s fclk=%s vref=%s cout=%s" \
        [dict get $corner vdd] $iload [dict get $p cload] [dict get $p fclk] [dict get $p vref] $cout]
    foreach n $netlists {
        if {![file readable $n]} {
            return -code error "simulate: no netlist $n (make netlists)"
        }
        lappend out ".include [file normalize $n]"
    }
    # Give the deck's includes the project's root, as signoff does
    set body [string map [list \$ROOT [file normalize $root]] [join [lrange $lines 1 end] \n]]
    return [join [concat $out [list $body]] \n]
}

# Run every bench at every corner
proc simulate::run {root spec netlists couts rundir} {
    variable benches
    set jobs {}
    set want {}
    foreach corner_name [spec::corner_names $spec] {
        set corner [spec::corner $spec $corner_name]
        dict for {bench b} $benches {
            set iload [dict get $corner params iload]
            if {[dict get $b iload_row] ne ""} {
                set iload [predict::at_iload $spec [dict get $b iload_row]]
            }
            set name ${bench}_$corner_name
            lappend jobs [dict create name $name dir [file join $rundir $name] \
                deck [deck $root $bench $corner_name $corner $iload [dict get $couts $corner_name] $netlists]]
            lappend want $name $corner_name [dict get $b figures]
        }
    }
    set logs [ngspice::run $jobs]
    set rows {}
    foreach {name corner_name figures} $want {
        set values [ngspice::values [dict get $logs $name] [dict keys $figures]]
        dict for {printed predicted} $figures {
            lappend rows [dict create name $predicted corner $corner_name view schematic \
                value [dict get $values $printed]]
        }
    }
    return $rows
}

# Write the rows as CSV
proc simulate::csv {rows} {
    set lines [list name,corner,view,value]
    foreach r $rows {
        lappend lines [join [list [dict get $r name] [dict get $r corner] [dict get $r view] [dict get $r value]] ,]
    }
    return [join $lines \n]\n
}

# Collect the figures of signoff's extracted runs
# RUNS holds a folder for each bench and in it one for each corner. A row with `at` adds folders
# named CORNER_KEY_VALUE, which are passed over, so each corner's plain folder is read.
proc simulate::collect {spec runs} {
    variable extracted
    set rows {}
    dict for {bench figures} $extracted {
        set dir [file join $runs $bench]
        if {![file isdirectory $dir]} {
            return -code error "simulate: no folder $dir of the $bench bench (signoff run writes it\
                when the bench is in the configuration)"
        }
        foreach corner [spec::corner_names $spec] {
            set log [file join $dir $corner run.log]
            if {![file isdirectory [file join $dir $corner]]} {
                set held [lsort [lmap d [glob -nocomplain -types d -directory $dir *] { file tail $d }]]
                return -code error "simulate: no folder [file join $dir $corner] of the $bench bench at\
                    $corner (the bench's folder holds: [expr {[llength $held] ? [join $held {, }] : "nothing"}])"
            }
            dict for {printed predicted} $figures {
                if {[catch {runlog::figure $log $printed} value]} {
                    return -code error "simulate: the $bench bench at $corner: $value"
                }
                lappend rows [dict create name $predicted corner $corner view extracted value $value]
            }
        }
    }
    return $rows
}
