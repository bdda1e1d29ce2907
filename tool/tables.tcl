#!/usr/bin/env tclsh
# Device table builder

# Load the reader and the runner
set root [file dirname [file dirname [file normalize [info script]]]]
foreach lib {spec ngspice} {
    source [file join $root tool lib $lib.tcl]
}

# List the builders
set builders {gmid devices}

# Show the usage
proc usage {} {
    return "usage: tclsh tool/tables.tcl --spec FILE --out DIR ?--only gmid|devices?"
}

# Parse the options (spec and out are required)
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

    # Check the required options
    foreach name {spec out} {
        if {![dict exists $opts $name]} {
            return -code error "option --$name is missing\n[usage]"
        }
    }
    return $opts
}

# Count the CPU seconds of this process and the runs it waited for (Linux /proc/self/stat)
proc cpu_seconds {} {
    if {[catch {open /proc/self/stat} f]} {
        return ""
    }
    set stat [read $f]
    close $f
    # Skip the command name in parentheses, then take utime, stime, cutime and cstime (14 to 17)
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    if {[catch {exec getconf CLK_TCK} tick] || ![string is integer -strict $tick]} {
        set tick 100
    }
    return [expr {double([::tcl::mathop::+ {*}[lrange $fields 11 14]]) / $tick}]
}

# Build every table and report the time
proc main {argv} {
    global root
    set opts [options $argv]
    set start [clock milliseconds]

    # Read the specification
    set spec [spec::load [dict get $opts spec] $root]
    set corners [spec::corner_names $spec]
    set out [dict get $opts out]

    # Run each builder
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

    # Report the time
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [cpu_seconds]
    puts [format "tables: %.1f s wall, %s CPU" $wall \
        [expr {$cpu eq "" ? "unknown" : [format "%.1f s" $cpu]}]]
}

# Run and report an error
if {[catch {main $argv} message]} {
    puts stderr "tables: $message"
    exit 1
}
