# Tcltest suite runner
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the miss rows of signoff/pending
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

# Run one suite in its own tclsh
proc run_file {path} {
    set status 0
    if {[catch {exec [info nameofexecutable] $path 2>@1} out opts]} {
        set status 1
    }

    # Collect the failed test names
    set failed [lsort -unique [regexp -all -inline -line {^==== (\S+) FAILED$} $out]]
    set names {}
    foreach {all name} $failed { lappend names $name }
    set names [lsort -unique $names]

    # Reject a crash or a miscount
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

# Run the suites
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

    # Report each failure
    foreach name $names {
        if {"$stem:$name" in $misses} {
            puts "miss $stem:$name (listed in signoff/pending)"
        } else {
            puts "FAIL $stem:$name"
            incr failed
        }
    }

    # Fail listed misses that pass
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
