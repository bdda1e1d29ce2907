# Schematic size writer

# Name the namespace xschem_writer, because xschem is xschem's own command
namespace eval xschem_writer {
    # Map cell -> instance -> property -> parameter key. Every schematic the tool writes needs an
    # entry here.
    variable map {
        pump_stage {
            MS {W ms_w L ms_l nf ms_nf}
            MN {W mn_w L mn_l}
            MP {W mp_w L mp_l}
            MD {W md_w L md_l}
            MWA {W sel_w L sel_l}
            MWB {W sel_w L sel_l}
            MWC {W sel_w L sel_l}
            MWD {W sel_w L sel_l}
            C1 {W cap_w L cap_l}
            C2 {W cap_w L cap_l}
        }
        pump_out {
            MS  {W ms_w L ms_l}
            MN  {W mn_w L mn_l}
            MP  {W mp_w L mp_l}
            MO  {W mo_w L mo_l nf mo_nf}
            MD  {W md_w L md_l}
            MDO {W md_w L md_l}
            MXA {W mx_w L mx_l}
            MXB {W mx_w L mx_l}
            MWA {W sel_w L sel_l}
            MWB {W sel_w L sel_l}
            MWC {W sel_w L sel_l}
            MWD {W sel_w L sel_l}
            C1  {W cap_w L cap_l}
            C2  {W cap_w L cap_l}
            CX  {W boost_w L boost_l}
            CY  {W boost_w L boost_l}
        }
    }

    # Map cell -> count key -> the instances that the schematic draws for it
    # Each schematic always holds both capacitor units, so a parameter file with another count is
    # refused here, to avoid a schematic that no longer matches the layout.
    variable units {
        pump_stage {cap_units {C1 C2}}
        pump_out {cap_units {C1 C2}}
    }

    # List the MOS instances of each cell, which get ad, as, pd and ps from their W and nf and the
    # kit's source and drain extent
    variable junctions {
        pump_stage {MS MN MP MD MWA MWB MWC MWD}
        pump_out {MS MN MP MO MD MDO MXA MXB MWA MWB MWC MWD}
    }

    # Map cell -> the parameter keys of the units that the writer draws itself
    # pump_core's output capacitor is one instance a MIM unit, never m= or MF, so its instances and
    # their labels are drawn anew from the unit count. They are named CO1, CO2 and so on (CO1A and
    # CO1B for a series pair) and their labels lco1t and lco1b, and nothing else in the schematic
    # may take these names.
    variable drawn {
        pump_core {units cout_units w cout_w l cout_l plate cout_plate}
    }

    # Place the drawn units in rows below the rest of the schematic
    variable unit_origin {100 100}
    variable unit_pitch {100 150}
    variable units_a_row 12
}

# List the written cells in order
proc xschem_writer::cells {} {
    variable map
    variable drawn
    return [concat [dict keys $map] [dict keys $drawn]]
}

# Read the parameter file as a dict, dropping its '#' lines, which a Tcl dict does not allow
proc xschem_writer::read_params {path} {
    if {[catch {open $path r} f]} {
        return -code error "xschem_writer: cannot read the parameter file $path"
    }
    set text [read $f]
    close $f
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}]} {
        return -code error "xschem_writer: the parameter file $path is no Tcl dict"
    }
    return $body
}

# Read a positive number from the kit file
# The file is sourced in a safe interpreter, as pumpsize reads it, to keep its namespace apart.
proc xschem_writer::read_kit_number {kit_file name} {
    if {![file readable $kit_file]} {
        return -code error "xschem_writer: cannot read the kit file $kit_file"
    }
    set i [interp create -safe]
    interp expose $i source
    try {
        $i eval [list source $kit_file]
        set found [$i eval [list info exists kit::$name]]
        set value [expr {$found ? [$i eval [list set kit::$name]] : ""}]
    } on error {message} {
        return -code error "xschem_writer: the kit file $kit_file: $message"
    } finally {
        interp delete $i
    }
    if {!$found} {
        return -code error "xschem_writer: the kit file $kit_file gives no $name"
    }
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "xschem_writer: the kit file $kit_file gives $name as '$value',\
            no positive number"
    }
    return $value
}

# Read the source and drain extent and squares from the kit file
proc xschem_writer::read_extent {kit_file} {
    return [read_kit_number $kit_file sd_extent_um]
}
proc xschem_writer::read_squares {kit_file} {
    return [read_kit_number $kit_file sd_squares_um]
}

# Give one MOS instance's junctions as {ad as pd ps}, in um2 and um
# Every diffusion region of the kit's generator is EXTENT wide and W/nf long, the drain takes
# int((nf+1)/2) of them and the source int((nf+2)/2), as in the kit's symbols. Each perimeter
# includes the gate edge, as Magic extracts it and as the models' permod 1 expects.
proc xschem_writer::junction {w nf extent} {
    if {![string is integer -strict $nf] || $nf < 1} {
        return -code error "xschem_writer: nf = '$nf' is no finger count"
    }
    set finger [expr {double($w) / $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    return [lmap v [list [expr {$drains * $finger * $extent}] [expr {$sources * $finger * $extent}] \
        [expr {2 * $drains * ($finger + $extent)}] [expr {2 * $sources * ($finger + $extent)}]] {
        format %.6g $v
    }]
}

# List the sizes to write as {cell instance property value}. A missing cell or key is an error,
# not a default.
proc xschem_writer::edits {sizes params_path extent squares} {
    variable map
    variable units
    variable junctions
    set out {}
    dict for {cell instances} $map {
        if {![dict exists $sizes $cell] || [catch {dict size [dict get $sizes $cell]}]} {
            return -code error "xschem_writer: the parameter file $params_path has no cell $cell"
        }
        dict for {inst props} $instances {
            dict for {prop key} $props {
                if {![dict exists $sizes $cell $key]} {
                    return -code error "xschem_writer: the parameter file $params_path has no $key\
                        for cell $cell (instance $inst, $prop)"
                }
                set value [dict get $sizes $cell $key]
                if {![string is double -strict $value]} {
                    return -code error "xschem_writer: the parameter file $params_path gives $cell\
                        $key as '$value', no number"
                }
                lappend out [list $cell $inst $prop $value]
            }
        }
    }

    # Add the junctions of each MOS from its W and nf as written
    dict for {cell instances} $junctions {
        foreach inst $instances {
            set props [dict get $map $cell $inst]
            set w [dict get $sizes $cell [dict get $props W]]
            set nf 1
            if {[dict exists $props nf]} {
                set nf [dict get $sizes $cell [dict get $props nf]]
            }
            if {[catch {junction $w $nf $extent} areas]} {
                return -code error "$areas ($cell $inst)"
            }
            foreach prop {ad as pd ps} value $areas {
                lappend out [list $cell $inst $prop $value]
            }
            set rs [format %.6g [expr {$squares / double($w)}]]
            lappend out [list $cell $inst nrd $rs] [list $cell $inst nrs $rs]
        }
    }

    dict for {cell counts} $units {
        dict for {key instances} $counts {
            if {![dict exists $sizes $cell $key]} {
                return -code error "xschem_writer: the parameter file $params_path has no $key for\
                    cell $cell"
            }
            set value [dict get $sizes $cell $key]
            set drawn [llength $instances]
            if {$value ne $drawn} {
                return -code error "xschem_writer: the parameter file $params_path gives $cell $key\
                    as '$value', but the schematic draws exactly $drawn ([join $instances {, }])"
            }
        }
    }
    return $out
}

# List the units of one drawn cell as {name top bottom}, with their W and L
# VDD gives every unit its top plate on VPP and its bottom plate on VDD. PAIR joins two units in
# series from VPP through CMID to VSS, so the count must be even.
proc xschem_writer::drawn_units {sizes params_path cell} {
    variable drawn
    if {![dict exists $sizes $cell] || [catch {dict size [dict get $sizes $cell]}]} {
        return -code error "xschem_writer: the parameter file $params_path has no cell $cell"
    }
    set v [dict create]
    dict for {role key} [dict get $drawn $cell] {
        if {![dict exists $sizes $cell $key]} {
            return -code error "xschem_writer: the parameter file $params_path has no $key for\
                cell $cell"
        }
        dict set v $role [dict get $sizes $cell $key]
    }
    foreach role {w l} {
        if {![string is double -strict [dict get $v $role]] || [dict get $v $role] <= 0} {
            return -code error "xschem_writer: the parameter file $params_path gives $cell\
                [dict get $drawn $cell $role] as '[dict get $v $role]', no positive number"
        }
    }
    set count [dict get $v units]
    set shown "$cell [dict get $drawn $cell units] as '$count'"
    if {![string is integer -strict $count] || $count < 0} {
        return -code error "xschem_writer: the parameter file $params_path gives $shown, which the\
            schematic cannot draw (no whole number of units)"
    }
    set units {}
    switch -- [dict get $v plate] {
        vdd {
            for {set k 1} {$k <= $count} {incr k} {
                lappend units [list CO$k VPP VDD]
            }
        }
        pair {
            if {$count % 2} {
                return -code error "xschem_writer: the parameter file $params_path gives $shown,\
                    which the schematic cannot draw in series pairs (an odd count)"
            }
            for {set k 1} {$k <= $count / 2} {incr k} {
                lappend units [list CO${k}A VPP CMID] [list CO${k}B CMID VSS]
            }
        }
        default {
            return -code error "xschem_writer: the parameter file $params_path gives $cell\
                [dict get $drawn $cell plate] as '[dict get $v plate]', neither vdd nor pair"
        }
    }
    return [dict create units $units w [dict get $v w] l [dict get $v l]]
}

# Test whether a record is one that the writer draws
proc xschem_writer::is_drawn {record} {
    if {![string match "C \{*" $record] || [catch {llength $record} n] || $n != 7} {
        return 0
    }
    return [regexp {^(CO[0-9]+[AB]?|lco[0-9]+[ab]?[tb])$} [prop [lindex $record 6] name]]
}

# Split a schematic into its records, each a line or several whose braces close
proc xschem_writer::records {text} {
    set out {}
    set record ""
    foreach line [split $text \n] {
        append record $line \n
        if {[info complete $record]} {
            lappend out $record
            set record ""
        }
    }
    if {[string trim $record] ne ""} {
        lappend out $record
    }
    return $out
}

# Draw the units into a schematic's text in place of the ones it holds
proc xschem_writer::redraw {text drawing} {
    variable unit_origin
    variable unit_pitch
    variable units_a_row
    set kept {}
    foreach record [records [string trimright $text \n]] {
        if {![is_drawn $record]} {
            append kept $record
        }
    }
    lassign $unit_origin x0 y0
    lassign $unit_pitch dx dy
    set i 0
    foreach unit [dict get $drawing units] {
        lassign $unit name top bottom
        set x [expr {$x0 + $dx * ($i % $units_a_row)}]
        set y [expr {$y0 + $dy * ($i / $units_a_row)}]
        set label l[string tolower $name]
        set props [list name=$name W=[dict get $drawing w] L=[dict get $drawing l] MF=1 \
            model=cap_mim_m3_1 spiceprefix=X]
        append kept "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {[join $props \n]\n}\n"
        append kept "C {lab_pin.sym} $x [expr {$y - 30}] 0 1 {name=${label}t sig_type=std_logic lab=$top}\n"
        append kept "C {lab_pin.sym} $x [expr {$y + 30}] 0 1 {name=${label}b sig_type=std_logic lab=$bottom}\n"
        incr i
    }
    return $kept
}

# Read a schematic's instances as name -> property string. A .sch record starts at a line's start
# and ends where its braces close, and a component record is
# C {symbol} x y rotation flip {properties}.
proc xschem_writer::instances {path} {
    if {[catch {open $path r} f]} {
        return -code error "xschem_writer: cannot read the schematic $path"
    }
    set text [read $f]
    close $f
    set found [dict create]
    set record ""
    foreach line [split $text \n] {
        append record $line \n
        if {![info complete $record]} {
            continue
        }
        if {[string match "C \{*" $record] && ![catch {llength $record} n] && $n == 7} {
            set name [prop [lindex $record 6] name]
            if {$name ne ""} {
                dict set found $name [lindex $record 6]
            }
        }
        set record ""
    }
    return $found
}

# Get one property as written (key=value, the value maybe in double quotes)
proc xschem_writer::prop {props key} {
    set pattern [string map [list KEY $key] {(?:^|\s)KEY=("(?:[^"\\]|\\.)*"|\S*)}]
    if {[regexp $pattern $props -> value]} {
        return $value
    }
    return ""
}

# Write xschem's script (load, setprop and saveas per cell). Errors inside xschem reach neither
# its exit status nor its output, so the script reports into LOG and exits 1 itself. SOURCES maps
# each cell to the schematic that it is loaded from.
proc xschem_writer::script {edits sources sch_out_dir log} {
    set body {}
    foreach cell [cells] {
        lappend body [list xschem load [dict get $sources $cell]]
        foreach e $edits {
            lassign $e c inst prop value
            if {$c eq $cell} {
                lappend body [list xschem setprop instance $inst $prop $value fast]
            }
        }
        lappend body [list xschem saveas [file join $sch_out_dir $cell.sch] schematic]
    }
    return [join [list \
        "set log \[open [list $log] w\]" \
        "if {\[catch {\n    [join $body "\n    "]\n} message\]} {" \
        {    puts $log "error: $message"} \
        {    close $log} \
        {    exit 1} \
        "}" \
        {puts $log done} \
        {close $log} \
        {exit 0}] \n]\n
}

# Run xschem without X and require 'done' in its log
proc xschem_writer::run {root edits sources sch_out_dir} {
    # Create HOME/.xschem, because xschem runs side by side need it to exist
    file mkdir [file join $::env(HOME) .xschem]
    close [file tempfile script_path xschem_writer.tcl]
    close [file tempfile log_path xschem_writer.log]
    try {
        set fd [open $script_path w]
        puts -nonewline $fd [script $edits $sources $sch_out_dir $log_path]
        close $fd
        set status [catch {exec xschem --no_x -q --rcfile [file join $root xschem xschemrc] \
            --tcl {set undo_type memory} --script $script_path < /dev/null 2>@1} output]
        set fd [open $log_path r]
        set log [string trim [read $fd]]
        close $fd
        if {$status || $log ne "done"} {
            set said [string trim "[expr {$log eq "" ? "no log" : $log}]\n[string trim $output]"]
            return -code error "xschem_writer: xschem failed: $said"
        }
    } finally {
        file delete $script_path $log_path
    }
}

# Read every written schematic back, because a failed save in xschem is silent
# DRAWINGS maps each drawn cell to its units, which must be there with their sizes and labels
# and with no other drawn record beside them.
proc xschem_writer::verify {edits sch_out_dir {drawings {}}} {
    set errors {}
    foreach cell [cells] {
        set path [file join $sch_out_dir $cell.sch]
        if {![file exists $path]} {
            lappend errors "$path was not written"
            continue
        }
        set have [instances $path]
        foreach e $edits {
            lassign $e c inst prop value
            if {$c ne $cell} {
                continue
            }
            if {![dict exists $have $inst]} {
                if {"$path has no instance $inst" ni $errors} {
                    lappend errors "$path has no instance $inst"
                }
            } elseif {[set got [prop [dict get $have $inst] $prop]] ne $value} {
                lappend errors "$path: $inst has $prop=$got, not $prop=$value"
            }
        }
        if {[dict exists $drawings $cell]} {
            lappend errors {*}[verify_units $path $have [dict get $drawings $cell]]
        }
    }
    if {[llength $errors]} {
        return -code error "xschem_writer: [join $errors "\nxschem_writer: "]"
    }
}

# Check the drawn units of one schematic
proc xschem_writer::verify_units {path have drawing} {
    set errors {}
    set want {}
    foreach unit [dict get $drawing units] {
        lassign $unit name top bottom
        set label l[string tolower $name]
        lappend want $name ${label}t ${label}b
        if {![dict exists $have $name]} {
            lappend errors "$path has no unit $name"
            continue
        }
        foreach {prop value} [list W [dict get $drawing w] L [dict get $drawing l] MF 1] {
            if {[set got [prop [dict get $have $name] $prop]] ne $value} {
                lappend errors "$path: $name has $prop=$got, not $prop=$value"
            }
        }
        foreach {end net} [list t $top b $bottom] {
            if {![dict exists $have $label$end] || [prop [dict get $have $label$end] lab] ne $net} {
                lappend errors "$path: $name's label $label$end is not on $net"
            }
        }
    }
    foreach name [dict keys $have] {
        if {[regexp {^(CO[0-9]+[AB]?|lco[0-9]+[ab]?[tb])$} $name] && $name ni $want} {
            lappend errors "$path holds $name, past the [llength [dict get $drawing units]] units drawn"
        }
    }
    return $errors
}

# Write the sizes into a copy of each mapped schematic (the same folder writes in place)
proc xschem_writer::write {root params_file sch_in_dir sch_out_dir {kit_file ""}} {
    variable map
    variable drawn
    if {$kit_file eq ""} {
        set kit_file [file join $root tool kits sky130.tcl]
    }
    set sch_in_dir [file normalize $sch_in_dir]
    set sch_out_dir [file normalize $sch_out_dir]
    set sizes [read_params $params_file]
    set edits [edits $sizes $params_file [read_extent $kit_file] [read_squares $kit_file]]
    set drawings [dict create]
    foreach cell [dict keys $drawn] {
        dict set drawings $cell [drawn_units $sizes $params_file $cell]
    }

    # Check the inputs first, because xschem loads a missing file as an empty sheet and refuses a
    # missing instance without a word.
    foreach cell [cells] {
        set in [file join $sch_in_dir $cell.sch]
        if {![file isfile $in]} {
            return -code error "xschem_writer: no schematic $in for cell $cell"
        }
        if {![dict exists $map $cell]} {
            continue
        }
        set have [instances $in]
        foreach inst [dict keys [dict get $map $cell]] {
            if {![dict exists $have $inst]} {
                return -code error "xschem_writer: the schematic $in has no instance $inst\
                    (xschem_writer's map of cell $cell)"
            }
        }
    }

    # Draw the units into a copy of each drawn cell's schematic
    # xschem then loads the copy and saves it in its own form.
    close [file tempfile scratch xschem_writer]
    file delete $scratch
    file mkdir $scratch
    set sources [dict create]
    foreach cell [cells] {
        dict set sources $cell [file join $sch_in_dir $cell.sch]
    }
    try {
        dict for {cell drawing} $drawings {
            set f [open [dict get $sources $cell]]
            set text [read $f]
            close $f
            set copy [file join $scratch $cell.sch]
            set f [open $copy w]
            puts -nonewline $f [redraw $text $drawing]
            close $f
            dict set sources $cell $copy
        }

        # List the files to write
        file mkdir $sch_out_dir
        set out {}
        foreach cell [cells] {
            lappend out [file join $sch_out_dir $cell.sch]
        }

        # Delete old copies so that none passes for this run's
        if {$sch_out_dir ne $sch_in_dir} {
            file delete {*}$out
        }

        # Run xschem and read the files back
        run $root $edits $sources $sch_out_dir
    } finally {
        file delete -force $scratch
    }
    verify $edits $sch_out_dir $drawings
    return $out
}
