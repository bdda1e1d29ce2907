#!/usr/bin/env tclsh
# tables: the tool's device tables at every corner of a specification (`make tables`).
#   tclsh tool/tables.tcl --spec FILE --out DIR ?--only gmid|devices?
# gmid: tool/lib/gmid.tcl (the low-threshold devices); devices: tool/lib/devices.tcl (the
# high-voltage parts and mismatch), once it is written. Each builder is
# `NAMESPACE::build SPEC CORNER_NAMES OUTDIR`, SPEC the dict of spec::load. Prints the wall and
# CPU time at the end (architecture 10).
set root [file dirname [file dirname [file normalize [info script]]]]
foreach lib {spec ngspice} {
    source [file join $root tool lib $lib.tcl]
}
set builders {gmid devices}

proc usage {} {
    return "usage: tclsh tool/tables.tcl --spec FILE --out DIR ?--only gmid|devices?"
}

# --name value pairs into a dict; spec and out are required, only is optional.
proc options {argv} {
    global builders
    set opts [dict create only $builders]
    while {[llength $argv]} {
        set argv [lassign $argv key]
        set name [string range $key 2 end]
        if {![string match --* $key] || $name ni {spec out only}} {
            return -code error "unknown option '$key'\n[usage]"
        }
        if {![llength $argv]} {
            return -code error "option $key needs a value"
        }
        set argv [lassign $argv value]
        if {$name eq "only" && $value ni $builders} {
            return -code error "--only $value: a builder is one of [join $builders {, }]"
        }
        dict set opts $name $value
    }
    foreach name {spec out} {
        if {![dict exists $opts $name]} {
            return -code error "option --$name is missing\n[usage]"
        }
    }
    return $opts
}

# CPU seconds of this process and of the runs it waited for (Linux: /proc/self/stat, in clock
# ticks); "" where there is no /proc.
proc cpu_seconds {} {
    if {[catch {open /proc/self/stat} f]} {
        return ""
    }
    set stat [read $f]
    close $f
    # After the command name in parentheses: state is field 3; utime, stime, cutime, cstime 14-17.
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    if {[catch {exec getconf CLK_TCK} tick] || ![string is integer -strict $tick]} {
        set tick 100
    }
    return [expr {double([::tcl::mathop::+ {*}[lrange $fields 11 14]]) / $tick}]
}

proc main {argv} {
    global root
    set opts [options $argv]
    set start [clock milliseconds]
    set spec [spec::load [dict get $opts spec] $root]
    set corners [spec::corner_names $spec]
    set out [dict get $opts out]
    foreach builder [dict get $opts only] {
        set lib [file join $root tool lib $builder.tcl]
        if {![file exists $lib]} {
            if {[dict get $opts only] eq $builder} {
                return -code error "--only $builder: tool/lib/$builder.tcl is not written yet"
            }
            puts "tables: $builder skipped: tool/lib/$builder.tcl is not written yet"
            continue
        }
        source $lib
        set written [${builder}::build $spec $corners $out]
        puts "tables: $builder: [llength $written] tables for [join $corners {, }] under $out"
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [cpu_seconds]
    puts [format "tables: %.1f s wall, %s CPU" $wall \
        [expr {$cpu eq "" ? "unknown" : [format "%.1f s" $cpu]}]]
}

if {[catch {main $argv} message]} {
    puts stderr "tables: $message"
    exit 1
}
