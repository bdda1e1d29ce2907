# Runs every tcltest file tests/*.test, each in its own tclsh, and judges them against the
# listed misses of signoff/pending (rows miss:test:FILE:TEST, FILE without .test): a listed miss
# that fails is reported and does not fail the run; an unlisted failure, a listed miss that now
# passes (its row must go), a file that crashes or prints no totals line all fail it.
#   tclsh tests/all.tcl ?FILE.test ...?
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc listed_misses {pending} {
    set misses {}
    set f [open $pending]
    foreach line [split [read $f] \n] {
        if {[regexp {^miss:test:([^:\s]+):(\S+)} $line -> file test]} {
            lappend misses $file:$test
        }
    }
    close $f
    return $misses
}

# Runs one file; returns {total failed_names crash_message}.
proc run_file {path} {
    set status 0
    if {[catch {exec [info nameofexecutable] $path 2>@1} out opts]} {
        set status 1
    }
    set failed [lsort -unique [regexp -all -inline -line {^==== (\S+) FAILED$} $out]]
    set names {}
    foreach {all name} $failed { lappend names $name }
    set names [lsort -unique $names]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total p s nf]} {
        return [list 0 $names "no totals line (crash?):\n$out"]
    }
    if {$nf != [llength $names]} {
        return [list $total $names "$nf failures counted but [llength $names] named:\n$out"]
    }
    if {$status && $nf == 0} {
        return [list $total $names "exit status non-zero with no failed test:\n$out"]
    }
    return [list $total $names ""]
}

set files [expr {[llength $argv] ? $argv : [lsort [glob -directory tests *.test]]}]
set misses [listed_misses [file join signoff pending]]
set passed 0
set failed 0
foreach path $files {
    set stem [file rootname [file tail $path]]
    lassign [run_file $path] total names crash
    if {$crash ne ""} {
        puts "FAIL $path: $crash"
        incr failed
        continue
    }
    foreach name $names {
        if {"$stem:$name" in $misses} {
            puts "miss $stem:$name (listed in signoff/pending)"
        } else {
            puts "FAIL $stem:$name"
            incr failed
        }
    }
    foreach m $misses {
        if {[string match $stem:* $m] && [lindex [split $m :] 1] ni $names} {
            puts "FAIL $m is listed as a miss but passes: drop its row from signoff/pending"
            incr failed
        }
    }
    incr passed [expr {$total - [llength $names]}]
    puts "ran  $path: $total tests, [llength $names] failed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
