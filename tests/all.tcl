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
# The suite is asked to print its skipped tests, because a skip is counted as a failure.
proc run_file {path} {
    set status 0
    if {[catch {exec [info nameofexecutable] $path -verbose {body error skip} 2>@1} out opts]} {
        set status 1
    }

    # Collect the failed test names
    set names {}
    foreach {all name} [regexp -all -inline -line {^==== (\S+) FAILED$} $out] { lappend names $name }
    set names [lsort -unique $names]

    # Collect the skipped tests and their constraints
    set skipped {}
    foreach {all name reason} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $out] {
        lappend skipped $name $reason
    }

    # Reject a crash or a miscount
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total p s nf]} {
        return [list 0 $names "no totals line (crash?):\n$out" {} 0 ""]
    }
    if {$nf != [llength $names]} {
        return [list $total $names "$nf failures counted but [llength $names] named:\n$out" {} 0 ""]
    }
    if {$status && $nf == 0} {
        return [list $total $names "exit status non-zero with no failed test:\n$out" {} 0 ""]
    }

    # Read the skips of each constraint for skips that go unnamed
    set unnamed ""
    if {[dict size $skipped] != $s} {
        set counts {}
        if {[regexp {Number of tests skipped for each constraint:\n((?:\t[^\n]*\n?)*)} $out -> block]} {
            foreach {all n constraint} [regexp -all -inline -line {^\t(\d+)\t(.*)$} $block] {
                lappend counts "$n by $constraint"
            }
        }
        set unnamed "$s tests skipped but [dict size $skipped] named\
            ([expr {[llength $counts] ? [join $counts {, }] : "no counts by constraint"}])"
    }
    return [list $total $names "" $skipped $s $unnamed]
}

# Run the suites
set files [expr {[llength $argv] ? $argv : [lsort [glob -directory tests *.test]]}]
set misses [listed_misses [file join signoff pending]]
set passed 0
set failed 0
foreach path $files {
    set stem [file rootname [file tail $path]]
    lassign [run_file $path] total names crash skipped s unnamed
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

    # Fail each skipped test
    # A skipped test checked nothing, so it is a failure whatever its constraint.
    dict for {name reason} $skipped {
        puts "FAIL $stem:$name skipped (constraint $reason)"
    }
    if {$unnamed ne ""} {
        puts "FAIL $path: $unnamed"
    }
    incr failed $s

    # Fail listed misses that pass
    foreach m $misses {
        set name [lindex [split $m :] 1]
        if {[string match $stem:* $m] && $name ni $names && ![dict exists $skipped $name]} {
            puts "FAIL $m is listed as a miss but passes: drop its row from signoff/pending"
            incr failed
        }
    }

    incr passed [expr {$total - [llength $names] - $s}]
    puts "ran  $path: $total tests, [llength $names] failed[expr {$s ? ", $s skipped" : ""}]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
