# High-voltage device tables

# Load the runner and the grid lookup
foreach {lib probe} {ngspice ngspice::run lookup lookup::bracket} {
    if {[namespace which -command $probe] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $lib.tcl]
    }
}

namespace eval devices {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Parts by role for each kit
    variable parts {
        sky130 {
            native   sky130_fd_pr__nfet_05v0_nvt
            switch   {sky130_fd_pr__nfet_g5v0d10v5 1 sky130_fd_pr__pfet_g5v0d10v5 -1}
            mim      sky130_fd_pr__cap_mim_m3_1
            pair     {sky130_fd_pr__nfet_01v8_lvt 1 sky130_fd_pr__pfet_01v8_lvt -1}
            resistor sky130_fd_pr__res_xhigh_po_0p35
        }
    }

    # Simulate the native diode at 8 um, the width of design/native_drop.spice, and store figures
    # per um of width. The model's narrow-width terms move the drop by 1.8 % from 1 to 8 um but by
    # 0.3 % from 4 to 10 um (tt_27, 5 V, 1.25 uA/um), so a table at 1 um would misstate the diode.
    variable native_w_um 8
    variable native_l_um {1 2}

    # Sweep VSB to 8 V, because the output diode's source sits at VPP, which is above 6 V open
    # loop at ss (V_oc 6.1 to 6.5 V).
    variable native_vsb {0 8 0.5}

    # Step the current on the R10 series (ISO 3, ten a decade), a log grid that holds 1.25 uA/um
    # (10 uA in 8 um). Start at 0.1 uA/um, because the output diodes are sized for 45 uA and run
    # near 0.5 uA/um at the 10 uA load.
    variable r10 {1 1.25 1.6 2 2.5 3.15 4 5 6.3 8}
    variable native_i_decades {1e-7 1e-6 1e-5}

    # Simulate the transfer switch at 4 um, the stage's MS width, because R*W falls 6 % from 1 to
    # 8 um. VSB 0 is the stage's case (the well tied to the source), and the other biases show the
    # same device in the substrate.
    variable switch_w_um 4
    variable switch_l_um {0.5 1}
    # Bias in deep triode (50 mV)
    # VGS starts at 0.9 V, because the auxiliary pair sees alpha VDD = 0.95 V at the least supply
    # of 1.0 V (the open bench's predictions).
    variable switch_vds 0.05
    variable switch_vgs {0.9 3.0 0.1}
    variable switch_vsb {0 6 1}

    # Mix squares and one oblong to separate area from perimeter (30 um is the kit's largest unit)
    variable mim_sizes {{10 10} {20 20} {30 30} {30 10}}
    # Pick any frequency, as the model is an ideal capacitor
    variable mim_hz 1e6

    # Cover three areas of each comparator device from its shortest length (0.35 um), biased at
    # 0.5 uA a square (moderate inversion), and two divider segment lengths of xhigh_po
    variable pair_sizes {{1 0.35} {2 1} {4 2}}
    variable pair_i_per_square 0.5e-6
    variable resistor_l_um {10 50}
    variable resistor_v 1.0

    # Run one deck a sample, seeded base + sample (1 to 40)
    variable samples 40
    variable seed_base 1000

    # Columns by kind and which of them hold words
    variable kinds {
        native_drop {columns {L_um VSB I_per_W V_drop} words {}}
        switch_ron  {columns {DEVICE L_um VSB VGS R_times_W_ohm_um} words {0}}
        mim         {columns {W_um L_um C_F} words {}}
        mismatch    {columns {DEVICE W_um L_um samples sigma A} words {0}}
    }

    # Match grid values to 1e-6, as the tables print 6 digits
    variable eps 1e-6
    variable pi 3.14159265358979

    # Tighten reltol to 1e-6, because the figures are small differences of nodes up to 7 V (a drop
    # over VSB, a pair's dVGS). At the default 1e-3 a drop differs by 2 mV between op and a dc
    # sweep, and at 1e-6 the two agree to 0.1 uV.
    variable accuracy ".option reltol=1e-6 vntol=1e-9"
}

# --- Build ----------------------------------------------------------------------------------------

proc devices::build {spec corner_names outdir} {
    variable samples
    variable seed_base
    if {![llength $corner_names]} {
        return -code error "devices: no corners to build"
    }
    set parts [parts_of $spec]

    # Plan a job per corner and kind
    set jobs {}
    set plans {}
    foreach name $corner_names {
        set corner [corner_of $spec $name]
        foreach kind {native_drop switch_ron mim} {
            set dir [file join $outdir runs devices $name $kind]
            set job devices_${name}_$kind
            lappend jobs [dict create name $job dir $dir deck [${kind}_deck $corner $parts]]
            lappend plans [list $name $kind $dir]
        }
    }

    # Add the mismatch samples at the typical corner only
    set typical [typical $spec $corner_names]
    if {$typical ne ""} {
        set corner [corner_of $spec $typical]
        set dirs {}
        for {set k 1} {$k <= $samples} {incr k} {
            set seed [expr {$seed_base + $k}]
            set dir [file join $outdir runs devices $typical mismatch s$seed]
            lappend jobs [dict create name devices_${typical}_mismatch_$seed dir $dir \
                deck [mismatch_deck $corner $parts $seed 1]]
            lappend dirs $dir
        }
        lappend plans [list $typical mismatch $dirs]
    }

    # Run the decks and write the tables
    ngspice::run $jobs
    set written {}
    foreach plan $plans {
        lassign $plan name kind run
        set corner [corner_of $spec $name]
        lassign [${kind}_rows $corner $parts $run] rows note
        if {$kind eq "mismatch"} {
            set run [file join $outdir runs devices $name mismatch]
        }
        lappend written [write_table $outdir $name $corner $kind $rows $note $run]
    }
    return $written
}

# Return a corner with its name for ngspice::header
proc devices::corner_of {spec name} {
    return [dict merge [spec::corner $spec $name] [dict create name $name]]
}

# Find the typical corner (tt, nominal res and cap, 27 C)
proc devices::typical {spec names} {
    foreach name $names {
        set c [corner_of $spec $name]
        set res [expr {[dict exists $c res] ? [dict get $c res] : "nom"}]
        set cap [expr {[dict exists $c cap] ? [dict get $c cap] : "nom"}]
        if {[dict get $c process] eq "tt" && $res eq "nom" && $cap eq "nom" && [dict get $c temp] == 27} {
            return $name
        }
    }
    return ""
}

# Get the kit's parts
proc devices::parts_of {spec} {
    variable parts
    variable root
    set kit [expr {[dict exists $spec kit] ? [dict get $spec kit] : ""}]
    if {![dict exists $parts $kit]} {
        return -code error "devices: no device roles for kit \"$kit\" (known: [join [dict keys $parts] {, }])"
    }
    set p [dict get $parts $kit]

    # Read the kit file's device list
    set file [file join $root tool kits $kit.tcl]
    set i [interp create -safe]
    interp expose $i source
    try {
        $i eval [list source $file]
        set listed [$i eval {set kit::devices}]
    } on error {message} {
        return -code error "devices: kit file $file: $message"
    } finally {
        interp delete $i
    }

    # Check every part against the list
    set used [list [dict get $p native] [dict get $p mim] [dict get $p resistor] \
        {*}[dict keys [dict get $p switch]] {*}[dict keys [dict get $p pair]]]
    foreach d $used {
        if {$d ni $listed} {
            return -code error "devices: $d is not among the devices of $file"
        }
    }
    return $p
}

# Expand {from to step} by count so that 0.1 steps do not drift
proc devices::steps {range} {
    lassign $range from to step
    set n [expr {round(($to - $from) / $step)}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend out [expr {double([format %.10g [expr {$from + $k * $step}]])}]
    }
    return $out
}

# List the native currents per um of width
proc devices::native_currents {} {
    variable r10
    variable native_i_decades
    set out {}
    foreach d $native_i_decades {
        foreach m $r10 {
            lappend out [expr {double([format %.6g [expr {$m * $d}]])}]
        }
    }
    lappend out [expr {double([format %.6g [expr {10 * [lindex $native_i_decades end]}]])}]
    return $out
}

proc devices::title {kind corner what} {
    return "$kind: $what at [dict get $corner name] (generated by tool/lib/devices.tcl)"
}

# Add the accuracy options to the model header
proc devices::header {corner {mismatch 0} {seed 1}} {
    variable accuracy
    return [ngspice::header $corner $mismatch $seed]\n$accuracy
}

# Write the native diode deck, an instance per length and current on one swept source
proc devices::native_drop_deck {corner parts} {
    variable native_w_um
    variable native_l_um
    variable native_vsb
    set device [dict get $parts native]
    set lines [list [title native_drop $corner "diode drop of $device"] [header $corner] \
        "* Diode-connected (gate = drain), body at 0, source at VSB; I = I_per_W * W." "vsb s 0 0"]
    set out {}
    set li 0
    foreach l $native_l_um {
        incr li
        set ii 0
        foreach i [native_currents] {
            incr ii
            set k ${li}_$ii
            lappend lines "i$k 0 d$k [format %.6g [expr {$i * $native_w_um}]]" \
                "x$k d$k d$k s 0 $device W=$native_w_um L=$l"
            lappend out "drop$k"
        }
    }

    # Sweep VSB and write the drops
    lassign $native_vsb from to step
    lappend lines .control "set wr_singlescale" "dc vsb $from $to $step"
    foreach v $out {
        lappend lines "let $v = v(d[string range $v 4 end]) - v(s)"
    }
    lappend lines "wrdata native_drop.txt [join $out]" .endc .end
    return [join $lines \n]\n
}

# Read the native diode sweep into rows
proc devices::native_drop_rows {corner parts dir} {
    variable native_l_um
    variable native_vsb
    set currents [native_currents]
    set vsb [steps $native_vsb]
    set n [expr {[llength $native_l_um] * [llength $currents]}]
    set data [ngspice::table [file join $dir native_drop.txt] [expr {1 + $n}]]
    if {[llength $data] != [llength $vsb]} {
        return -code error "devices: $dir: native_drop.txt has [llength $data] points, not [llength $vsb]"
    }
    set rows {}
    set c 0
    foreach l $native_l_um {
        foreach i $currents {
            incr c
            foreach v $vsb point $data {
                check_point $dir VSB [lindex $point 0] $v
                lappend rows [list $l $v $i [positive $dir "drop at L $l, VSB $v, I/W $i" [lindex $point $c]]]
            }
        }
    }
    return [list $rows "[dict get $parts native] diode-connected, body at 0; simulated at W\
        $::devices::native_w_um um, currents per um of W (A/um), V_drop = V_GS (V)"]
}

# Write the switch deck, a nested dc sweep of VGS within VSB on shared sources. The pfet is
# mirrored, with its source at 0, its body at +VSB and its gate at -VGS.
proc devices::switch_ron_deck {corner parts} {
    variable switch_w_um
    variable switch_l_um
    variable switch_vds
    variable switch_vgs
    variable switch_vsb
    set lines [list [title switch_ron $corner "R*W of the transfer switches"] [header $corner] \
        "* VDS $switch_vds V; NMOS source at VSB over its body; PMOS source at 0, body at +VSB." \
        "vsb s 0 0" "vgs g s 0" "egp gp 0 g s -1"]
    set out {}
    set k 0
    dict for {device polarity} [dict get $parts switch] {
        foreach l $switch_l_um {
            incr k
            if {$polarity > 0} {
                lappend lines "vd$k d$k s $switch_vds" "x$k d$k g s 0 $device W=$switch_w_um L=$l"
            } else {
                lappend lines "vd$k d$k 0 -$switch_vds" "x$k d$k gp 0 s $device W=$switch_w_um L=$l"
            }
            lappend out r$k
        }
    }

    # Sweep both biases and write R*W
    lassign $switch_vgs gfrom gto gstep
    lassign $switch_vsb sfrom sto sstep
    lappend lines .control "set wr_singlescale" "dc vgs $gfrom $gto $gstep vsb $sfrom $sto $sstep" \
        "let vsb_v = v(s)" "let vgs_v = v(g) - v(s)"
    for {set j 1} {$j <= $k} {incr j} {
        lappend lines "let r$j = $switch_vds / abs(i(vd$j)) * $switch_w_um"
    }
    lappend lines "wrdata switch_ron.txt vsb_v vgs_v [join $out]" .endc .end
    return [join $lines \n]\n
}

# Read the switch sweep into rows
proc devices::switch_ron_rows {corner parts dir} {
    variable switch_l_um
    variable switch_vgs
    variable switch_vsb
    set vgs [steps $switch_vgs]
    set vsb [steps $switch_vsb]
    set n [expr {[dict size [dict get $parts switch]] * [llength $switch_l_um]}]
    set data [ngspice::table [file join $dir switch_ron.txt] [expr {3 + $n}]]
    if {[llength $data] != [llength $vgs] * [llength $vsb]} {
        return -code error "devices: $dir: switch_ron.txt has [llength $data] points, not\
            [expr {[llength $vgs] * [llength $vsb]}]"
    }

    # Read the scale column, VSB, VGS, then R*W by device and length
    set rows {}
    set c 0
    dict for {device polarity} [dict get $parts switch] {
        foreach l $switch_l_um {
            set p 0
            foreach s $vsb {
                foreach g $vgs {
                    set point [lindex $data $p]
                    incr p
                    check_point $dir VSB [lindex $point 1] $s
                    check_point $dir VGS [lindex $point 2] $g
                    set r [lindex $point [expr {3 + $c}]]
                    lappend rows [list $device $l $s $g [positive $dir "R*W of $device L $l VSB $s VGS $g" $r]]
                }
            }
            incr c
        }
    }
    return [list $rows "simulated at W $::devices::switch_w_um um, VDS $::devices::switch_vds V, body at the\
        source for VSB 0; a pfet's VGS is V_SG and its VSB the n-well over the source"]
}

# Write the MIM deck, C = |Im I| / (2 pi f) from one AC volt on each size
proc devices::mim_deck {corner parts} {
    variable mim_sizes
    variable mim_hz
    set device [dict get $parts mim]
    set lines [list [title mim $corner "capacitance of $device"] [header $corner] \
        "* One AC volt on each capacitor; its current gives C."]
    set k 0
    foreach size $mim_sizes {
        lassign $size w l
        incr k
        lappend lines "vc$k t$k 0 dc 0 ac 1" "x$k t$k 0 $device W=$w L=$l"
    }
    lappend lines .control "ac lin 1 $mim_hz $mim_hz"
    for {set j 1} {$j <= $k} {incr j} {
        lappend lines "let c$j = abs(imag(i(vc$j))) / (2 * pi * $mim_hz)" "print c$j"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Read the MIM capacitances into rows
proc devices::mim_rows {corner parts dir} {
    variable mim_sizes
    set names {}
    for {set j 1} {$j <= [llength $mim_sizes]} {incr j} { lappend names c$j }
    set v [ngspice::values [file join $dir devices_[dict get $corner name]_mim.log] $names]
    set rows {}
    foreach size $mim_sizes name $names {
        lassign $size w l
        lappend rows [list $w $l [positive $dir "C of $w x $l um" [dict get $v $name]]]
    }
    return [list $rows "[dict get $parts mim] by AC at the corner's cap setting\
        ([dict get $corner cap]); W and L drawn (um), C in F"]
}

# Write one Monte Carlo sample, which prints dvgs_<device>_<k> (mV, a - b) and ratio_<k>
# (%, R_a / R_b - 1)
proc devices::mismatch_deck {corner parts seed mismatch} {
    variable pair_sizes
    variable pair_i_per_square
    variable resistor_l_um
    variable resistor_v
    set lines [list [title mismatch $corner "Monte Carlo sample, seed $seed"] \
        [header $corner $mismatch $seed] \
        "* Pairs diode-connected at [format %g $pair_i_per_square] A a square, body at the source;\
        resistor pairs on $resistor_v V."]

    # Add the diode-connected pairs
    set prints {}
    dict for {device polarity} [dict get $parts pair] {
        set tag [short $device]
        set k 0
        foreach size $pair_sizes {
            lassign $size w l
            incr k
            set i [format %.6g [expr {$pair_i_per_square * $w / $l}]]
            foreach half {a b} {
                set d d_${tag}_$k$half
                # Pull a pfet's drain below its source at 0
                set src [expr {$polarity > 0 ? "0 $d" : "$d 0"}]
                lappend lines "i_${tag}_$k$half $src $i" "x_${tag}_$k$half $d $d 0 0 $device W=$w L=$l"
            }
            lappend prints "let dvgs_${tag}_$k = (v(d_${tag}_${k}a) - v(d_${tag}_${k}b)) * 1000"
            lappend prints "print dvgs_${tag}_$k"
        }
    }

    # Add the resistor pairs
    set device [dict get $parts resistor]
    set k 0
    foreach l $resistor_l_um {
        incr k
        foreach half {a b} {
            lappend lines "vr$k$half r$k$half 0 $resistor_v" "xr$k$half r$k$half 0 0 $device L=$l"
        }
        lappend prints "let ratio_$k = (i(vr${k}b) / i(vr${k}a) - 1) * 100" "print ratio_$k"
    }
    lappend lines .control op {*}$prints .endc .end
    return [join $lines \n]\n
}

proc devices::short {device} {
    return [string map {sky130_fd_pr__ {}} $device]
}

# List the printed names as {name device w l}
proc devices::mismatch_names {parts} {
    variable pair_sizes
    variable resistor_l_um
    set out {}
    dict for {device polarity} [dict get $parts pair] {
        set k 0
        foreach size $pair_sizes {
            incr k
            lappend out [list dvgs_[short $device]_$k $device {*}$size]
        }
    }
    set k 0
    foreach l $resistor_l_um {
        incr k
        # Use 0.35 um, the drawn width of the 0p35 resistor
        lappend out [list ratio_$k [dict get $parts resistor] 0.35 $l]
    }
    return $out
}

# Read the samples into sigma rows
proc devices::mismatch_rows {corner parts dirs} {
    set names [mismatch_names $parts]
    set required [lmap n $names {lindex $n 0}]
    set values {}
    foreach dir $dirs {
        set logs [glob -nocomplain -directory $dir *.log]
        if {[llength $logs] != 1} {
            return -code error "devices: $dir holds [llength $logs] logs, not one"
        }
        set v [ngspice::values [lindex $logs 0] $required]
        dict for {name x} $v { dict lappend values $name $x }
    }

    # Take the sigma of each name
    set rows {}
    foreach n $names {
        lassign $n name device w l
        set xs [dict get $values $name]
        set sigma [sigma $xs]
        # Refuse equal samples, because with the kit's mismatch off the pairs differ by solver
        # noise only (1e-11 mV, 1e-11 %).
        if {$sigma < 1e-6} {
            return -code error "devices: $device $w/$l: all [llength $xs] samples are equal: the\
                kit's mismatch did not switch on"
        }
        lappend rows [list $device $w $l [llength $xs] $sigma [expr {$sigma * sqrt($w * $l)}]]
    }
    variable seed_base
    return [list $rows "[llength $dirs] samples, seeds [expr {$seed_base + 1}] to\
        [expr {$seed_base + [llength $dirs]}]; transistor pairs: sigma of dVGS (mV) at\
        [format %g $::devices::pair_i_per_square] A a square, A = sigma sqrt(WL) (mV um); resistor pairs: sigma of\
        R_a/R_b - 1 (%), A in % um"]
}

# Return the sample standard deviation
proc devices::sigma {xs} {
    set n [llength $xs]
    if {$n < 2} {
        return -code error "devices: a sigma needs two samples or more, not $n"
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    return [expr {sqrt($ss / ($n - 1))}]
}

# Run one sample in DIR and return what it prints (MISMATCH 0 turns the kit's mismatch off)
proc devices::mismatch_sample {spec name seed dir {mismatch 1}} {
    set parts [parts_of $spec]
    set corner [corner_of $spec $name]
    set job devices_sample_$seed
    set logs [ngspice::run [list [dict create name $job dir $dir \
        deck [mismatch_deck $corner $parts $seed $mismatch]]]]
    return [ngspice::values [dict get $logs $job] [lmap n [mismatch_names $parts] {lindex $n 0}]]
}

# Check a sweep point against the grid
proc devices::check_point {dir what got want} {
    variable eps
    if {abs($got - $want) > $eps} {
        return -code error "devices: $dir: the sweep reached $what $got where the grid has $want"
    }
}

# Check for a positive figure
proc devices::positive {dir what v} {
    if {![string is double -strict $v] || !($v > 0) || $v == Inf} {
        return -code error "devices: $dir: $what is '$v', not a positive number"
    }
    return $v
}

# Write a table beside its path and rename it, so that a failed build leaves no half table. The
# last line counts the rows to expose a table cut short.
proc devices::write_table {outdir name corner kind rows note run} {
    variable kinds
    set dir [file join $outdir $name]
    file mkdir $dir
    set path [file join $dir $kind.tsv]
    set f [open $path.part w]
    puts $f "# generated by tool/tables.tcl (do not edit): $kind at $name ([dict get $corner process],\
        [dict get $corner temp] C, res [dict get $corner res], cap [dict get $corner cap]); $note; run $run"
    puts $f [join [dict get $kinds $kind columns] \t]

    # Write the rows
    set words [dict get $kinds $kind words]
    foreach row $rows {
        set fields {}
        set i 0
        foreach v $row {
            # Keep the formatted text out of expr, which would turn it back into its own form
            if {$i in $words} { lappend fields $v } else { lappend fields [format %.6g $v] }
            incr i
        }
        puts $f [join $fields \t]
    }
    puts $f "# end: [llength $rows] rows"
    close $f
    file rename -force $path.part $path
    return $path
}

# --- Load -----------------------------------------------------------------------------------------

# Load and index a table of one kind
proc devices::load {outdir corner kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        return -code error "devices: no table kind \"$kind\" (kinds: [join [dict keys $kinds] {, }])"
    }
    set dir [lookup::corner_dir devices $outdir $corner]
    set path [file join $dir $kind.tsv]
    if {![file readable $path]} {
        set why [expr {$kind eq "mismatch" ? " (mismatch is run at the typical corner only)" : ""}]
        return -code error "devices: no $kind table for corner \"$corner\": $path is missing$why"
    }

    # Read the file and check its first, header and end lines
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set columns [dict get $kinds $kind columns]
    if {![string match "# generated by tool/tables.tcl*" [lindex $lines 0]]} {
        return -code error "devices: $path: line 1 is not the generated-by comment"
    }
    if {[lindex $lines 1] ne [join $columns \t]} {
        return -code error "devices: $path: line 2 is not the header \"[join $columns { }]\""
    }
    if {![regexp {^# end: (\d+) rows$} [lindex $lines end] -> count]} {
        return -code error "devices: $path is truncated: its last line is not \"# end: N rows\""
    }

    # Parse the rows
    set words [dict get $kinds $kind words]
    set rows {}
    set n 2
    foreach line [lrange $lines 2 end-1] {
        incr n
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            return -code error "devices: $path line $n has [llength $fields] fields, not [llength $columns]"
        }
        set i -1
        foreach v $fields {
            if {[incr i] ni $words && ![string is double -strict $v]} {
                return -code error "devices: $path line $n: '$v' is no number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {
        return -code error "devices: $path has [llength $rows] rows where its last line counts $count"
    }
    if {![llength $rows]} {
        return -code error "devices: $path holds no rows"
    }

    # Index the table by kind
    set table [dict create kind $kind corner $corner path $path rows $rows]
    return [index_$kind $table]
}

# Index a full grid over the key columns, returning the axes and the cells
proc devices::grid {table keys value} {
    set rows [dict get $table rows]
    set path [dict get $table path]
    set axes {}
    set want 1
    foreach c $keys {
        set col [lmap r $rows {lindex $r $c}]
        set values [expr {[string is double -strict [lindex $col 0]] ?
            [lsort -real -unique $col] : [lsort -unique $col]}]
        lappend axes $values
        set want [expr {$want * [llength $values]}]
    }
    if {[llength $rows] != $want} {
        return -code error "devices: $path has [llength $rows] rows where its grid makes $want:\
            rows are missing or repeated"
    }

    # Fill the cells
    set cells {}
    foreach r $rows {
        set key {}
        foreach c $keys axis $axes {
            set v [lindex $r $c]
            lappend key [expr {[string is double -strict $v] ? [lsearch -real $axis $v] :
                [lsearch -exact $axis $v]}]
        }
        if {[dict exists $cells $key]} {
            return -code error "devices: $path: the row [join $r { }] repeats a grid point"
        }
        set x [lindex $r $value]
        if {!($x > 0)} {
            return -code error "devices: $path: the row [join $r { }] holds no positive figure"
        }
        dict set cells $key $x
    }
    return [list $axes $cells]
}

proc devices::index_native_drop {table} {
    lassign [grid $table {0 1 2} 3] axes cells
    lassign $axes l vsb i
    return [dict merge $table [dict create l $l vsb $vsb i $i cells $cells]]
}

proc devices::index_switch_ron {table} {
    lassign [grid $table {0 1 2 3} 4] axes cells
    lassign $axes device l vsb vgs
    return [dict merge $table [dict create device $device l $l vsb $vsb vgs $vgs cells $cells]]
}

# Fit C = ca * A + cp * P over the sizes by least squares
proc devices::index_mim {table} {
    set path [dict get $table path]
    set saa 0.0; set sap 0.0; set spp 0.0; set sac 0.0; set spc 0.0
    foreach r [dict get $table rows] {
        lassign $r w l c
        if {!($w > 0 && $l > 0 && $c > 0)} {
            return -code error "devices: $path: the row [join $r { }] is no capacitor"
        }
        set a [expr {$w * $l}]
        set p [expr {2.0 * ($w + $l)}]
        set saa [expr {$saa + $a * $a}]
        set sap [expr {$sap + $a * $p}]
        set spp [expr {$spp + $p * $p}]
        set sac [expr {$sac + $a * $c}]
        set spc [expr {$spc + $p * $c}]
    }
    set det [expr {$saa * $spp - $sap * $sap}]
    if {abs($det) <= 1e-9 * $saa * $spp} {
        return -code error "devices: $path: its sizes do not separate area from perimeter"
    }
    set ca [expr {($sac * $spp - $spc * $sap) / $det}]
    set cp [expr {($spc * $saa - $sac * $sap) / $det}]
    return [dict merge $table [dict create ca $ca cp $cp]]
}

# Group the mismatch rows by device
proc devices::index_mismatch {table} {
    set path [dict get $table path]
    set by {}
    foreach r [dict get $table rows] {
        lassign $r device w l n sigma a
        if {!($w > 0 && $l > 0 && $n >= 2 && $sigma > 0 && $a > 0)} {
            return -code error "devices: $path: the row [join $r { }] holds no sigma"
        }
        dict lappend by $device [list $w $l $n $sigma $a]
    }
    return [dict merge $table [dict create by $by]]
}

# --- Lookup ---------------------------------------------------------------------------------------

proc devices::native_drop {table l vsb i_per_w} {
    want $table native_drop
    set li [exact [dict get $table l] $l "L" um $table]
    lassign [bracket [dict get $table vsb] $vsb VSB V $table] vi tv
    lassign [bracket [dict get $table i] $i_per_w I/W A/um $table 1] ii ti
    return [bilinear [dict get $table cells] [list $li] $vi $tv $ii $ti]
}

proc devices::ron {table device l vsb vgs} {
    want $table switch_ron
    set di [lsearch -exact [dict get $table device] $device]
    if {$di < 0} {
        return -code error "devices: device \"$device\" is not in [shown $table] (it has\
            [join [dict get $table device] {, }])"
    }
    set li [exact [dict get $table l] $l "L" um $table]
    lassign [bracket [dict get $table vsb] $vsb VSB V $table] si ts
    lassign [bracket [dict get $table vgs] $vgs VGS V $table] gi tg
    return [bilinear [dict get $table cells] [list $di $li] $si $ts $gi $tg]
}

proc devices::mim {table} {
    want $table mim
    return [dict create ca_f_per_um2 [dict get $table ca] cp_f_per_um [dict get $table cp]]
}

# Fit the Pelgrom coefficient, sigma = A / sqrt(W L), by least squares
proc devices::mismatch {table name} {
    want $table mismatch
    set sxx 0.0
    set sxy 0.0
    foreach point [points $table $name] {
        lassign $point w l n sigma
        set x [expr {1.0 / sqrt($w * $l)}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $sigma}]
    }
    return [expr {$sxy / $sxx}]
}

# Return the sigma measured at one size
proc devices::mismatch_sigma {table name w l} {
    want $table mismatch
    foreach point [points $table $name] {
        lassign $point pw pl n sigma
        if {abs($pw - $w) <= $::devices::eps && abs($pl - $l) <= $::devices::eps} {
            return $sigma
        }
    }
    return -code error "devices: $name has no sample at W $w um, L $l um in [shown $table] (it has\
        [join [lmap p [points $table $name] {format %gx%g [lindex $p 0] [lindex $p 1]}] {, }])"
}

proc devices::points {table name} {
    if {![dict exists $table by $name]} {
        return -code error "devices: no mismatch of \"$name\" in [shown $table] (it has\
            [join [dict keys [dict get $table by]] {, }])"
    }
    return [dict get $table by $name]
}

# Check the table's kind
proc devices::want {table kind} {
    if {![dict exists $table kind] || [dict get $table kind] ne $kind} {
        set got [expr {[dict exists $table kind] ? "a [dict get $table kind] table" : "no table"}]
        return -code error "devices: wants a $kind table, got $got"
    }
}

# Interpolate in the last two axes, the leading indices fixed
proc devices::bilinear {cells fixed i ti j tj} {
    set i1 [expr {$ti > 0 ? $i + 1 : $i}]
    set j1 [expr {$tj > 0 ? $j + 1 : $j}]
    set v00 [dict get $cells [list {*}$fixed $i $j]]
    set v01 [dict get $cells [list {*}$fixed $i $j1]]
    set v10 [dict get $cells [list {*}$fixed $i1 $j]]
    set v11 [dict get $cells [list {*}$fixed $i1 $j1]]
    return [expr {(1 - $ti) * ((1 - $tj) * $v00 + $tj * $v01) + $ti * ((1 - $tj) * $v10 + $tj * $v11)}]
}

# Place a value in a grid, naming this table in errors
proc devices::exact {grid value what unit table} {
    variable eps
    return [lookup::exact devices $grid $value $eps $what $unit [shown $table]]
}

# Scale the tolerance with a linear grid's range and keep it absolute on a log grid
proc devices::bracket {grid value what unit table {log 0}} {
    variable eps
    set e [expr {$log ? $eps : $eps * max(1.0, abs([lindex $grid end] - [lindex $grid 0]))}]
    return [lookup::bracket devices $grid $value $e $what $unit [shown $table] $log]
}

proc devices::shown {table} {
    return "the [dict get $table kind] table at [dict get $table corner] ([dict get $table path])"
}
