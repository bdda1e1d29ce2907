# Schematic simulation
namespace eval simulate {
    # List the benches and their figures
    # An empty iload_row runs the bench at the corner's iload, and a row name runs it at that
    # row's `at` load. Each printed figure maps to the prediction it is compared with.
    variable benches {
        stage {iload_row load45_min figures {vms_drop_mv stage_drop}}
        chain {iload_row "" figures {vout_open v_out_load ripple_open_mv ripple_open}}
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
