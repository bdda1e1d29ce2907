# Chain study deck writer
# usage: tclsh benches/study/chain_study.tcl CORNER "V1 V2 V3 V4 V5" ILOAD_UA RAMP_CYCLES OUT ?EDGE_DIV GAP_DIV PERIODS?
# Writes one deck of five candidate stages (benches/study/candidates.spice, stage 1 first) and
# the output stage, with the well junctions of benches/junctions.spice, ideal clocks through
# 10 Ohm whose swing ramps over RAMP_CYCLES periods, and the load from 1 us.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lassign $argv corner variants iload ramp out edge_div gap_div periods
if {$edge_div eq ""} { set edge_div 50 }
if {$gap_div eq ""} { set gap_div 50 }
if {$periods eq ""} { set periods 700 }

# Check the arguments
foreach {label value} [list RAMP_CYCLES $ramp PERIODS $periods EDGE_DIV $edge_div GAP_DIV $gap_div] {
    if {![string is integer -strict $value] || $value < 0} {
        puts stderr "chain_study: $label must be a whole number, got '$value'"
        exit 1
    }
}

# Set the enable window in periods
# The window ends 50 periods after the ramp, and never before the start bench's run
# (2 + 200 + 50 periods), so that a run without a ramp is judged over as long a start as the bench.
set start 2
set enable_end [expr {max($start + $ramp + 50, 252)}]
if {$enable_end > $periods} {
    puts stderr "chain_study: the enable window ends at period $enable_end, after the run's $periods periods"
    exit 1
}
array set C {
    tt_27 {tt 27 nom nom}
    ss_120 {ss 120 high high}
    ff_m40 {ff -40 low low}
    ss_m40 {ss -40 low low}
    ff_120 {ff 120 high high}
    ss_m40_lo {ss -40 low low}
    ff_120_hi_1v0 {ff 120 high high}
    ss_120_lo {ss 120 low low}
    ff_m40_hi {ff -40 high high}
}
set vdd [expr {[string match *_1v0 $corner] ? 1.0 : 1.2}]
lassign $C($corner) proc temp res cap
set junctions {
    st_v0 {pw {PW {PREV NODE GATE}} nw {NW {GATE NEXT}} dnw {{PW NW}} sub {NW} native {PREV NODE}}
    st_v1 {pw {PW {PREV NODE GATE}} nw {NW {GATE NEXT NODE}} dnw {{PW NW}} sub {NW} native {PREV NODE}}
    st_v2 {pw {PW {PREV NODE GATE}} nw {NW {NEXT NODE} NWP {GATE NEXT}} dnw {{PW NW}} sub {NW NWP} native {PREV NODE}}
    st_n1 {native {PREV NODE}}
    st_t2 {pw {PW {PREV NODE GATE}} nw {NW {GATE NEXT}} dnw {{PW NW}} sub {NW} native {PREV NODE}}
    st_n4 {pw {PW {PREV NODE GATE}} nw {NW {GATE NEXT NODE}} dnw {{PW NW}} sub {NW} native {PREV NODE}}
    st_t4 {pw {PW {PREV NODE GATE}} nw {NW {GATE NEXT}} dnw {{PW NW}} sub {NW} native {PREV NODE}}
    st_w2 {pw {PW {PREV NODE GATE}} nw {NW {GATE NEXT NODE}} dnw {{PW NW}} sub {NW} native {PREV NODE}}
    st_w4 {pw {PW {PREV NODE GATE}} nw {NW {GATE NEXT NODE}} dnw {{PW NW}} sub {NW} native {PREV NODE}}
    st_c4 {pw {PW {PREV NODE GATE}} nw {NW {GATE NEXT NODE}} dnw {{PW NW}} sub {NW} native {PREV NODE}}
}
set lines {}
lappend lines "chain study $corner $variants iload=${iload}u ramp=$ramp"
source [file join $root tool lib ngspice.tcl]
lappend lines [ngspice::header [dict create name $corner process $proc temp $temp res $res cap $cap]]
lappend lines ".include [file join $root benches junctions.spice]"
lappend lines ".include [file join $here candidates.spice]"
lappend lines ".param vdd=$vdd per=10n tedge={per/$edge_div} tgap={per/$gap_div} twide={per/2-2*tedge-tgap} tramp={max($ramp,1)*per}"
lappend lines ".param tstart={$start*per}"
lappend lines "vdd vdd 0 {vdd}"
lappend lines "vss vss 0 0"
# Write both phases as PWL with a ramped amplitude
set per 10e-9
set te [expr {$per/$edge_div}]; set tg [expr {$per/$gap_div}]
set tw [expr {$per/2 - 2*$te - $tg}]
foreach ph {1 2} {
    set pts {0 0}
    set t0 [expr {$start*$per + ($ph == 2 ? $per/2 : 0) + $tg}]
    for {set c 0} {$c < $periods} {incr c} {
        set a [expr {$ramp > 0 ? min(1.0, ($c + 1.0)/$ramp) : 1.0}]
        set a [expr {$vdd*$a}]
        set t [expr {$t0 + $c*$per}]
        lappend pts [format %.6e $t] 0 [format %.6e [expr {$t+$te}]] $a [format %.6e [expr {$t+$te+$tw}]] $a [format %.6e [expr {$t+2*$te+$tw}]] 0
    }
    set chunks {}
    foreach {a b} $pts { lappend chunks "$a $b" }
    set body ""
    set i 0
    foreach ch $chunks { if {$i % 6 == 0} { append body "\n+ " }; append body "$ch "; incr i }
    lappend lines [string map {\\n \n} "vp$ph phi${ph}s 0 pwl($body)"]
}
lappend lines "rp1 phi1s phi1 10" "rp2 phi2s phi2 10"
set nets {vdd n1 n2 n3 n4 n5 n6}
set exprs {}
foreach k {1 2 3 4 5} v $variants {
    set prev [lindex $nets [expr {$k-1}]]; set node [lindex $nets $k]; set next [lindex $nets [expr {$k+1}]]
    set clk [expr {$k % 2 ? "phi1" : "phi2"}]
    if {$v eq "st_t2"} {
        set prev2 [expr {$k == 1 ? "vss" : [lindex {vdd vdd n1 n2 n3 n4} [expr {$k - 1}]]}]
        set next2 [lindex {- n3 n4 n5 n6 vpp} $k]
        lappend lines "x$k $prev $node $next $clk vss $prev2 $next2 $v"
    } else {
        lappend lines "x$k $prev $node $next $clk vss $v"
    }
    set map [list PREV $prev NODE $node NEXT $next]
    proc net {k map n} { if {[dict exists $map $n]} { return "v([dict get $map $n])" } ; return "v(x$k.$n)" }
    set j [dict get $junctions $v]
    if {[dict exists $j pw]} {
        foreach {w ns} [dict get $j pw] { foreach n $ns { lappend exprs pw "[net $k $map $w]-[net $k $map $n]" } }
        foreach {w ns} [dict get $j nw] { foreach n $ns { lappend exprs nw "[net $k $map $n]-[net $k $map $w]" } }
        foreach pair [dict get $j dnw] { lassign $pair a c; lappend exprs dnw "[net $k $map $a]-[net $k $map $c]"
            lappend lines "dpw$k x$k.$a x$k.$c pw2dn_plain area=80e-12 pj=40e-6" }
        foreach w [dict get $j sub] {
            lappend exprs sub "-[net $k $map $w]"
            if {$w eq "NW"} { lappend lines "dnw$k 0 x$k.$w ps2dn_plain area=200e-12 pj=60e-6" } else { lappend lines "dnp$k 0 x$k.$w pd2nw_plain area=25e-12 pj=20e-6" }
        }
    }
    foreach n [dict get $j native] { lappend exprs native "-[net $k $map $n]" }
}
lappend lines "x6 n5 n6 phi2 vpp vss out_v0"
foreach n {n5 n6 vpp} { lappend exprs native "-v($n)" }
lappend lines "cout vpp 0 18p" "cl vpp 0 10p" "il vpp 0 pwl(0 0 1u 0 1.01u ${iload}u)"
set saved [lsort -unique [concat [regexp -all -inline {v\([^)]*\)} [join $exprs " "]] v(vpp) i(vdd)]]
lappend lines ".save [join $saved]"
lappend lines ".options method=gear" ".control" "set num_threads=1"
lappend lines "tran 0.1n [expr {$periods*10}]n 0 0.2n"
foreach kind {pw nw dnw sub native} {
    set es {}
    foreach {kk e} $exprs { if {$kk eq $kind} { lappend es $e } }
    if {![llength $es]} continue
    set ji 0
    foreach e $es { incr ji; lappend lines "let jv = $e" "meas tran j_${kind}_$ji max jv from=[expr {($periods-100)*10}]n to=[expr {$periods*10}]n" "echo j_${kind}_$ji : $e" }
    lappend lines "let f_$kind = [lindex $es 0]"
    foreach e [lrange $es 1 end] { lappend lines "let f_$kind = max(f_$kind, $e)" }
    lappend lines "meas tran ${kind}_all max f_$kind from=0 to=[expr {$periods*10}]n"
    lappend lines "meas tran ${kind}_enable max f_$kind from=0 to=[expr {$enable_end*10}]n"
    lappend lines "meas tran ${kind}_steady max f_$kind from=[expr {($periods-100)*10}]n to=[expr {$periods*10}]n"
}
lappend lines "meas tran vout avg v(vpp) from=[expr {($periods-100)*10}]n to=[expr {$periods*10}]n"
lappend lines "meas tran iin avg i(vdd) from=[expr {($periods-100)*10}]n to=[expr {$periods*10}]n"
lappend lines ".endc" ".end"
set f [open $out w]; puts $f [join $lines \n]; close $f
