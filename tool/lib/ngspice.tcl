# ngspice runner and readers
namespace eval ngspice {
    # Keep the worker count fixed, not chosen by the machine's load
    # JOBS (make test-own's slot count) may only lower it, for a shared machine.
    variable workers 4
    if {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) >= 1} {
        set workers [expr {min($workers, $::env(JOBS))}]
    }
    variable running 0
    variable results
}

# Build a corner's model header as the combined library builds it and as signoff runs it, from
# the process section's fet parameters and the corner's res, cap and rescap files. MISMATCH 1
# switches on the kit's *_mm sections and SEED fixes the random numbers.
proc ngspice::header {corner {mismatch 0} {seed 1}} {
    set lib [file join [pdk_root] sky130A libs.tech combined]
    if {![file readable [file join $lib sky130.lib.spice]]} {
        return -code error "ngspice: no combined model library under $lib"
    }

    # Check the process, res and cap
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        return -code error "ngspice: unknown process '$process'"
    }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    foreach {what v} [list res $res cap $cap] {
        if {$v ni {nom high low}} {
            return -code error "ngspice: $what must be nom, high or low, not '$v'"
        }
    }

    # Set the switches and include the model files
    set rc [string map {nom typical} "res_${res}__cap_${cap}"]
    set lines [list "* [dict get $corner name]: $process, [dict get $corner temp] C, res $res, cap $cap" \
        ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach f [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rc.spice rescap/${rc}__lin.spice] {
        set path [file join $lib $f]
        if {![file readable $path]} {
            return -code error "ngspice: the kit has no $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=$seed" ".temp [dict get $corner temp]"
    return [join $lines \n]
}

# Find PDK_ROOT (/opt/pdk by default)
proc ngspice::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return /opt/pdk
    }
    return $::env(PDK_ROOT)
}

# Run JOBS, each {name NAME dir DIR deck TEXT}, and return NAME -> log. A run fails on its exit
# status or on an error in its log, because ngspice exits 0 after some errors.
proc ngspice::run {jobs} {
    variable workers
    variable running
    variable results
    set results [dict create]

    # Write each deck with a one-thread .spiceinit
    set queue {}
    foreach job $jobs {
        foreach key {name dir deck} {
            if {![dict exists $job $key]} { return -code error "ngspice: a job has no $key" }
        }
        set dir [dict get $job dir]
        file mkdir $dir
        set deck [file join $dir [dict get $job name].spice]
        write $deck [dict get $job deck]
        write [file join $dir .spiceinit] "set num_threads=1\n"
        lappend queue [list [dict get $job name] $dir $deck]
    }

    # Start a job whenever a worker is free
    set running 0
    while {[llength $queue] || $running} {
        while {$running < $workers && [llength $queue]} {
            set queue [lassign $queue next]
            start {*}$next
        }
        vwait ngspice::running
    }

    # Report the failed runs
    set failed {}
    dict for {name r} $results {
        lassign $r status log deck
        if {$status ne "ok"} { lappend failed "$deck ($status; log $log)" }
    }
    if {[llength $failed]} {
        return -code error "ngspice: [llength $failed] run(s) failed:\n[join $failed \n]"
    }

    # Return the logs
    set logs [dict create]
    dict for {name r} $results { dict set logs $name [lindex $r 1] }
    return $logs
}

# Write a file as given
proc ngspice::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Start one run in its folder
proc ngspice::start {name dir deck} {
    variable running
    set log [file join $dir $name.log]
    set cmd [list | sh -c {cd "$1" && exec ngspice -b "$2" >"$3" 2>&1} sh $dir [file tail $deck] [file tail $log]]
    set chan [open $cmd r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ngspice::done $chan $name $log $deck]
    incr running
}

# Record a finished run
proc ngspice::done {chan name log deck} {
    variable running
    variable results
    read $chan
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set status ok
    if {[catch {close $chan} message]} {
        set status "exit: [string trim $message]"
    } elseif {[catch {log_errors $log} message]} {
        set status $message
    }
    dict set results $name [list $status $log $deck]
    incr running -1
}

# Find the errors ngspice reports in its log without a failing exit status
proc ngspice::log_errors {log} {
    if {![file readable $log]} {
        return -code error "no log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    foreach pattern {{(?mi)^\s*error[: ]} {(?m)^Fatal} {(?mi)simulation\(s\) aborted} {(?mi) failed!$} {(?mi)^.*could not find a valid modelname}} {
        if {[regexp -- $pattern $text line]} {
            return -code error "ngspice reported: [string trim $line]"
        }
    }
}

# Say why a text is no finite decimal number
# Take decimal text only, because string is double also takes nan, inf and an overflow such as
# 1e999. An empty result means the text is a number.
proc ngspice::not_a_number {text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return "no number"
    }
    set x [scan $text %g]
    if {!($x > -Inf && $x < Inf)} {
        return "out of range"
    }
    return ""
}

# Read a log's `name = value` lines, each name in REQUIRED as a number
proc ngspice::values {log required} {
    set f [open $log]
    set text [read $f]
    close $f
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }

    # Check the required names
    set out [dict create]
    foreach name $required {
        if {![dict exists $found $name]} {
            return -code error "ngspice: $log prints no $name"
        }
        set v [dict get $found $name]
        if {[set why [not_a_number $v]] ne ""} {
            return -code error "ngspice: $log prints $name = '$v', $why"
        }
        dict set out $name $v
    }
    return $out
}

# Read a wrdata (or print col) table of NCOLS numbers a row
proc ngspice::table {path ncols} {
    if {![file readable $path]} {
        return -code error "ngspice: no table $path"
    }
    set f [open $path]
    set rows {}
    set n 0
    foreach line [split [read $f] \n] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        if {[llength $fields] != $ncols} {
            close $f
            return -code error "ngspice: $path line $n has [llength $fields] fields, not $ncols"
        }
        foreach v $fields {
            if {[set why [not_a_number $v]] ne ""} {
                close $f
                return -code error "ngspice: $path line $n: '$v' is $why"
            }
        }
        lappend rows $fields
    }
    close $f
    if {![llength $rows]} {
        return -code error "ngspice: $path holds no rows"
    }
    return $rows
}
