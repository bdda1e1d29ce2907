# Schematic writer tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool lib xschem.tcl]
set work [file join $root build test_xschem]

# Copy the committed schematics
file delete -force $work
file mkdir [file join $work in]
foreach cell [xschem_writer::cells] {
    file copy [file join $root xschem $cell.sch] [file join $work in]
}

# Give every size a value of its own, different from the committed sizes, so that a size written
# to the wrong instance or property cannot pass.
set distinct {
pump_stage {
    cap_w 31.005 cap_l 32.010 cap_units 2 ms_w 4.115 ms_l 0.505 ms_nf 3 mn_w 8.225 mn_l 0.515
    mp_w 2.335 mp_l 0.525 md_w 4.445 md_l 1.005 sel_w 1.115 sel_l 0.535
}
pump_out {
    cap_w 33.015 cap_l 34.020 cap_units 2 ms_w 4.225 ms_l 0.545 mn_w 8.335 mn_l 0.555 mp_w 8.445
    mp_l 0.565 mo_w 19.680 mo_l 0.575 mo_nf 4 md_w 18.555 md_l 0.585 mx_w 2.115 mx_l 0.595
    sel_w 1.225 sel_l 0.605 boost_w 11.005 boost_l 12.010
}
pump_core {
    cout_units 4 cout_w 29.005 cout_l 28.010 cout_plate vdd
}
}

# Write a parameter file
proc params_file {name text} {
    set path [file join $::work $name.params]
    set f [open $path w]
    puts $f "# test parameters: $name"
    puts -nonewline $f $text
    close $f
    return $path
}
set good [params_file distinct $distinct]

# Read a whole file
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Find PROP=VALUE in INST's property block without the writer's parser
proc holds {text inst prop value} {
    if {![regexp "\\{name=$inst\\n(\[^\}\]*)\\}" $text -> block]} {
        return "no instance $inst"
    }
    return [expr {"$prop=$value" in [split $block \n] ? 1 : "no $prop=$value on $inst"}]
}

# List each value's instance by hand, not from the writer's map
# The junctions take the kit's extent of 0.29 um. With one finger, ad = as = 0.29 W and
# pd = ps = 2 (W + 0.29): MN 8.225 gives 2.38525 and 17.03, MP 2.335 gives 0.67715 and 5.25,
# MD 4.445 gives 1.28905 and 9.47 and a selector 1.115 gives 0.32335 and 2.81. MS has three
# fingers of 4.115 / 3 = 1.371667 um, the drain two regions and the source two: ad = as =
# 2 x 1.371667 x 0.29 = 0.795567 and pd = ps = 4 x (1.371667 + 0.29) = 6.646667. In pump_out, MO
# has four fingers of 19.680 / 4 = 4.92 um, the drain two regions and the source three:
# ad = 2 x 4.92 x 0.29 = 2.8536, as = 3 x 4.92 x 0.29 = 4.2804, pd = 4 x (4.92 + 0.29) = 20.84 and
# ps = 6 x 5.21 = 31.26. MO's width ends in an even digit, because an odd one puts ad exactly
# half-way at its sixth digit, where %.6g rounds by the binary value. The rest of pump_out has one
# finger: MS 4.225 gives 1.22525 and 9.03, MN 8.335 gives 2.41715 and 17.25, MP 8.445 gives
# 2.44905 and 17.47, MD and MDO 18.555 give 5.38095 and 37.69, MXA and MXB 2.115 give 0.61335 and
# 4.81 and a selector 1.225 gives 0.35525 and 3.03.
# nrd = nrs = 0.14 / W, the models' default: MS 0.14 / 4.115 = 0.0340219, MN 0.0170213,
# MP 0.0599572, MD 0.0314961, a selector 0.125561, and in pump_out MS 0.0331361, MN 0.0167966,
# MP 0.0165779, MO 0.14 / 19.680 = 0.00711382, MD and MDO 0.00754514, MXA and MXB 0.0661939 and a
# selector 0.114286.
set expected {
    pump_stage {MS {W 4.115 L 0.505 nf 3 ad 0.795567 as 0.795567 pd 6.64667 ps 6.64667 nrd 0.0340219 nrs 0.0340219}
                MN {W 8.225 L 0.515 ad 2.38525 as 2.38525 pd 17.03 ps 17.03 nrd 0.0170213 nrs 0.0170213}
                MP {W 2.335 L 0.525 ad 0.67715 as 0.67715 pd 5.25 ps 5.25 nrd 0.0599572 nrs 0.0599572}
                MD {W 4.445 L 1.005 ad 1.28905 as 1.28905 pd 9.47 ps 9.47 nrd 0.0314961 nrs 0.0314961}
                MWA {W 1.115 L 0.535 ad 0.32335 as 0.32335 pd 2.81 ps 2.81 nrd 0.125561 nrs 0.125561}
                MWB {W 1.115 L 0.535 ad 0.32335 as 0.32335 pd 2.81 ps 2.81 nrd 0.125561 nrs 0.125561}
                MWC {W 1.115 L 0.535 ad 0.32335 as 0.32335 pd 2.81 ps 2.81 nrd 0.125561 nrs 0.125561}
                MWD {W 1.115 L 0.535 ad 0.32335 as 0.32335 pd 2.81 ps 2.81 nrd 0.125561 nrs 0.125561}
                C1 {W 31.005 L 32.010} C2 {W 31.005 L 32.010}}
    pump_out   {MS {W 4.225 L 0.545 ad 1.22525 as 1.22525 pd 9.03 ps 9.03 nrd 0.0331361 nrs 0.0331361}
                MN {W 8.335 L 0.555 ad 2.41715 as 2.41715 pd 17.25 ps 17.25 nrd 0.0167966 nrs 0.0167966}
                MP {W 8.445 L 0.565 ad 2.44905 as 2.44905 pd 17.47 ps 17.47 nrd 0.0165779 nrs 0.0165779}
                MO {W 19.680 L 0.575 nf 4 ad 2.8536 as 4.2804 pd 20.84 ps 31.26 nrd 0.00711382 nrs 0.00711382}
                MD {W 18.555 L 0.585 ad 5.38095 as 5.38095 pd 37.69 ps 37.69 nrd 0.00754514 nrs 0.00754514}
                MDO {W 18.555 L 0.585 ad 5.38095 as 5.38095 pd 37.69 ps 37.69 nrd 0.00754514 nrs 0.00754514}
                MXA {W 2.115 L 0.595 ad 0.61335 as 0.61335 pd 4.81 ps 4.81 nrd 0.0661939 nrs 0.0661939}
                MXB {W 2.115 L 0.595 ad 0.61335 as 0.61335 pd 4.81 ps 4.81 nrd 0.0661939 nrs 0.0661939}
                MWA {W 1.225 L 0.605 ad 0.35525 as 0.35525 pd 3.03 ps 3.03 nrd 0.114286 nrs 0.114286}
                MWB {W 1.225 L 0.605 ad 0.35525 as 0.35525 pd 3.03 ps 3.03 nrd 0.114286 nrs 0.114286}
                MWC {W 1.225 L 0.605 ad 0.35525 as 0.35525 pd 3.03 ps 3.03 nrd 0.114286 nrs 0.114286}
                MWD {W 1.225 L 0.605 ad 0.35525 as 0.35525 pd 3.03 ps 3.03 nrd 0.114286 nrs 0.114286}
                C1 {W 33.015 L 34.020} C2 {W 33.015 L 34.020}
                CX {W 11.005 L 12.010} CY {W 11.005 L 12.010}}
}
test each_value_lands_on_its_instance {every size, as written in the params file} -body {
    set out [file join $work once]
    xschem_writer::write $root $good [file join $work in] $out
    set wrong {}
    dict for {cell instances} $expected {
        set text [slurp [file join $out $cell.sch]]
        dict for {inst props} $instances {
            dict for {prop value} $props {
                set r [holds $text $inst $prop $value]
                if {$r ne 1} { lappend wrong "$cell: $r" }
            }
        }
    }
    set wrong
} -result {}
test every_mapped_size_of_pump_stage_and_pump_out {} -body {
    set n 0
    dict for {cell instances} $xschem_writer::map {
        dict for {inst props} $instances { incr n [dict size $props] }
    }
    list [xschem_writer::cells] $n
} -result {{pump_stage pump_out pump_core} 54}
test every_mos_gets_its_junctions {twenty devices, four properties each} -body {
    set n 0
    foreach e [xschem_writer::edits [xschem_writer::read_params $good] $good 0.29 0.14] {
        if {[lindex $e 2] in {ad as pd ps}} { incr n }
    }
    set n
} -result 80
test writing_changes_nothing_but_the_sizes {the copy differs from its input only on size lines} -body {
    set changed {}
    foreach cell [dict keys $xschem_writer::map] {
        set a [split [slurp [file join $work in $cell.sch]] \n]
        set b [split [slurp [file join $work once $cell.sch]] \n]
        if {[llength $a] != [llength $b]} { lappend changed "$cell: line count" }
        foreach x $a y $b {
            if {$x ne $y && ![regexp {^(W|L|nf|ad|as|pd|ps|nrd|nrs)=} $y]} { lappend changed "$cell: $x -> $y" }
        }
    }
    set changed
} -result {}
test writing_twice_gives_the_same_bytes {into two folders, and in place twice} -body {
    set a [file join $work twice_a]
    set b [file join $work twice_b]
    xschem_writer::write $root $good [file join $work in] $a
    xschem_writer::write $root $good [file join $work in] $b
    set here [file join $work in_place]
    file copy [file join $work in] $here
    xschem_writer::write $root $good $here $here
    set first [lmap c [xschem_writer::cells] { slurp [file join $here $c.sch] }]
    xschem_writer::write $root $good $here $here
    set same {}
    foreach c [xschem_writer::cells] f $first {
        lappend same [expr {[slurp [file join $a $c.sch]] eq [slurp [file join $b $c.sch]]}] \
            [expr {[slurp [file join $here $c.sch]] eq $f}] \
            [expr {[slurp [file join $here $c.sch]] eq [slurp [file join $a $c.sch]]}]
    }
    set same
} -result {1 1 1 1 1 1 1 1 1}
test committed_schematics_are_as_the_writer_writes_them {} -body {
    set out [file join $work committed]
    xschem_writer::write $root [file join $root design vpp_pump.params] [file join $root xschem] $out
    lmap c [xschem_writer::cells] {
        expr {[slurp [file join $out $c.sch]] eq [slurp [file join $root xschem $c.sch]]}
    }
} -result {1 1 1}

# Refuse bad inputs
# Each schematic draws both capacitor units, C1 and C2, so a count other than 2 is refused. The
# replacements below change both cells, and pump_stage is read first.
test params_with_one_capacitor_unit_fails {} -body {
    set text [string map {{cap_units 2} {cap_units 1}} $distinct]
    xschem_writer::write $root [params_file one_unit $text] [file join $work in] [file join $work one_unit]
} -returnCodes error -match glob -result {*one_unit.params gives pump_stage cap_units as '1', but the schematic draws exactly 2 (C1, C2)*}
test params_with_three_capacitor_units_fails {} -body {
    set text [string map {{cap_units 2} {cap_units 3}} $distinct]
    xschem_writer::write $root [params_file three_units $text] [file join $work in] [file join $work three_units]
} -returnCodes error -match glob -result {*gives pump_stage cap_units as '3', but the schematic draws exactly 2*}
test params_with_garbled_capacitor_units_fails {} -body {
    set text [string map {{cap_units 2} {cap_units 2.0}} $distinct]
    xschem_writer::write $root [params_file units_garbled $text] [file join $work in] [file join $work units_garbled]
} -returnCodes error -match glob -result {*gives pump_stage cap_units as '2.0', but the schematic draws exactly 2*}
test params_without_capacitor_units_fails {} -body {
    set text [string map {{cap_units 2} {}} $distinct]
    xschem_writer::write $root [params_file no_units $text] [file join $work in] [file join $work no_units]
} -returnCodes error -match glob -result {*no_units.params has no cap_units for cell pump_stage*}
test params_with_one_output_capacitor_unit_fails {pump_stage keeps its 2} -body {
    set d $distinct
    dict set d pump_out cap_units 1
    xschem_writer::write $root [params_file out_one_unit $d] [file join $work in] [file join $work out_one_unit]
} -returnCodes error -match glob -result {*out_one_unit.params gives pump_out cap_units as '1', but the schematic draws exactly 2 (C1, C2)*}
test params_without_output_capacitor_units_fails {pump_stage keeps its 2} -body {
    set d $distinct
    dict unset d pump_out cap_units
    xschem_writer::write $root [params_file out_no_units $d] [file join $work in] [file join $work out_no_units]
} -returnCodes error -match glob -result {*out_no_units.params has no cap_units for cell pump_out*}
test params_missing_a_key_fails_naming_it {} -body {
    set text [string map {{ ms_nf 3} {}} $distinct]
    xschem_writer::write $root [params_file no_nf $text] [file join $work in] [file join $work no_nf]
} -returnCodes error -match glob -result {*no_nf.params has no ms_nf for cell pump_stage (instance MS, nf)*}
test params_missing_a_cell_fails_naming_it {} -body {
    set d $distinct
    dict unset d pump_out
    xschem_writer::write $root [params_file no_out $d] [file join $work in] [file join $work no_out]
} -returnCodes error -match glob -result {*no_out.params has no cell pump_out*}
test params_value_no_number_fails {} -body {
    set text [string map {{mo_w 19.680} {mo_w 19.6x}} $distinct]
    xschem_writer::write $root [params_file nan $text] [file join $work in] [file join $work nan]
} -returnCodes error -match glob -result {*gives pump_out mo_w as '19.6x', no number*}
test params_file_absent_fails {} -body {
    xschem_writer::write $root [file join $work absent.params] [file join $work in] [file join $work absent]
} -returnCodes error -match glob -result {*cannot read the parameter file *absent.params*}
test params_no_dict_fails {} -body {
    xschem_writer::write $root [params_file odd "pump_stage \{"] [file join $work in] [file join $work odd]
} -returnCodes error -match glob -result {*odd.params is no Tcl dict*}
test missing_schematic_fails_naming_it {} -setup {
    file mkdir [file join $work only_stage]
    file copy -force [file join $work in pump_stage.sch] [file join $work only_stage]
} -body {
    xschem_writer::write $root $good [file join $work only_stage] [file join $work only_stage_out]
} -returnCodes error -match glob -result {*no schematic */only_stage/pump_out.sch for cell pump_out*}
test map_instance_the_schematic_lacks_fails_naming_it {} -setup {
    set saved $xschem_writer::map
    dict set xschem_writer::map pump_out MX {W mo_w}
} -body {
    xschem_writer::write $root $good [file join $work in] [file join $work no_mx]
} -cleanup {
    set xschem_writer::map $saved
} -returnCodes error -match glob -result {*pump_out.sch has no instance MX (xschem_writer's map of cell pump_out)*}
test read_back_names_a_value_the_saved_file_lacks {xschem's status is not trusted} -setup {
    set dir [file join $work tampered]
    file copy [file join $work once] $dir
    set f [open [file join $dir pump_out.sch]]
    set text [read $f]
    close $f
    set f [open [file join $dir pump_out.sch] w]
    puts -nonewline $f [string map {W=19.680 W=19.675} $text]
    close $f
} -body {
    xschem_writer::verify [xschem_writer::edits [xschem_writer::read_params $good] $good 0.29 0.14] $dir
} -returnCodes error -match glob -result {*pump_out.sch: MO has W=19.675, not W=19.680*}
test read_back_names_a_file_not_written {} -body {
    xschem_writer::verify [xschem_writer::edits [xschem_writer::read_params $good] $good 0.29 0.14] \
        [file join $work nowhere]
} -returnCodes error -match glob -result {*nowhere/pump_stage.sch was not written*nowhere/pump_out.sch was not written*nowhere/pump_core.sch was not written*}
test no_stale_copy_passes_for_a_new_one {a failed run leaves no old copy behind to pass the read-back} -setup {
    set dir [file join $work stale]
    file copy [file join $work once] $dir
    set xschem_path $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    catch {xschem_writer::write $root $good [file join $work in] $dir} message
    list [string match {*xschem failed*} $message] [file exists [file join $dir pump_out.sch]]
} -cleanup {
    set ::env(PATH) $xschem_path
} -result {1 0}

# Refuse MO's finger count when it is missing, no number or no whole count from 1, and write nothing
proc refused_fingers {stem text} {
    set out [file join $::work fingers_$stem]
    set params [params_file fingers_$stem $text]
    set code [catch {xschem_writer::write $::root $params [file join $::work in] $out} message]
    list [expr {$code == 1 && ![file exists $out]}] $message
}
test params_without_output_fingers_fails {} -body {
    refused_fingers none [string map {{ mo_nf 4} {}} $distinct]
} -match glob -result {1 {*fingers_none.params has no mo_nf for cell pump_out (instance MO, nf)}}
test params_with_no_output_finger_fails {} -body {
    refused_fingers zero [string map {{mo_nf 4} {mo_nf 0}} $distinct]
} -match glob -result {1 {xschem_writer: nf = '0' is no finger count (pump_out MO)}}
test params_with_garbled_output_fingers_fails {} -body {
    refused_fingers garbled [string map {{mo_nf 4} {mo_nf four}} $distinct]
} -match glob -result {1 {*fingers_garbled.params gives pump_out mo_nf as 'four', no number}}
test params_with_fractional_output_fingers_fails {} -body {
    refused_fingers fraction [string map {{mo_nf 4} {mo_nf 1.5}} $distinct]
} -match glob -result {1 {xschem_writer: nf = '1.5' is no finger count (pump_out MO)}}

# Compute the junctions by their formulas
# Two fingers of 2 um at 0.29 um: the drain has the inner region, 2 x 0.29 = 0.58 um2 and
# 2 x (2 + 0.29) = 4.58 um, and the source both outer regions, 1.16 um2 and 9.16 um.
test junctions_of_one_finger {W 4.055 at 0.29: 1.17595 um2, 2 x 4.345 um} -body {
    xschem_writer::junction 4.055 1 0.29
} -result {1.17595 1.17595 8.69 8.69}
test junctions_of_two_fingers_differ_for_drain_and_source {} -body {
    xschem_writer::junction 4.0 2 0.29
} -result {0.58 1.16 4.58 9.16}
test junctions_of_a_garbled_finger_count_fail {} -body {
    xschem_writer::junction 4.0 2.5 0.29
} -returnCodes error -result {xschem_writer: nf = '2.5' is no finger count}

# Read the extent from the kit
set kits [file join $root tests cases kit]
test kit_extent_is_read_from_the_kit_file {} -body {
    xschem_writer::read_extent [file join $root tool kits sky130.tcl]
} -result 0.29
test kit_file_without_extent_fails {} -body {
    xschem_writer::read_extent [file join $kits no_extent.tcl]
} -returnCodes error -match glob -result {xschem_writer: the kit file */no_extent.tcl gives no sd_extent_um}
test kit_file_with_garbled_extent_fails {} -body {
    xschem_writer::read_extent [file join $kits garbled_extent.tcl]
} -returnCodes error -match glob -result {xschem_writer: the kit file */garbled_extent.tcl gives sd_extent_um as '0.29um', no positive number}
test kit_file_with_zero_extent_fails {} -body {
    xschem_writer::read_extent [file join $kits zero_extent.tcl]
} -returnCodes error -match glob -result {*zero_extent.tcl gives sd_extent_um as '0', no positive number}
test kit_file_with_a_tcl_error_fails {} -body {
    xschem_writer::read_extent [file join $kits broken.tcl]
} -returnCodes error -match glob -result {xschem_writer: the kit file */broken.tcl: *}
test kit_file_absent_fails {} -body {
    xschem_writer::read_extent [file join $kits absent.tcl]
} -returnCodes error -match glob -result {xschem_writer: cannot read the kit file */absent.tcl}
test kit_squares_are_read_from_the_kit_file {} -body {
    xschem_writer::read_squares [file join $root tool kits sky130.tcl]
} -result 0.14
test kit_file_without_squares_fails {} -body {
    xschem_writer::read_squares [file join $kits no_squares.tcl]
} -returnCodes error -match glob -result {xschem_writer: the kit file */no_squares.tcl gives no sd_squares_um}
test writing_without_squares_writes_nothing {} -body {
    set out [file join $work no_squares]
    catch {xschem_writer::write $root $good [file join $work in] $out [file join $kits no_squares.tcl]} message
    list $message [file exists $out]
} -match glob -result {{xschem_writer: the kit file */no_squares.tcl gives no sd_squares_um} 0}
test writing_without_an_extent_writes_nothing {} -body {
    set out [file join $work no_extent]
    catch {xschem_writer::write $root $good [file join $work in] $out [file join $kits no_extent.tcl]} message
    list $message [file exists [file join $out pump_stage.sch]]
} -match glob -result {{xschem_writer: the kit file */no_extent.tcl gives no sd_extent_um} 0}

# Write with another extent
# At 0.31 um MN's 8.225 um gives 8.225 x 0.31 = 2.54975 um2 and 2 x 8.535 = 17.07 um.
test another_extent_reaches_the_schematic {the extent is read, not built in} -body {
    set out [file join $work wide]
    xschem_writer::write $root $good [file join $work in] $out [file join $kits wide_extent.tcl]
    set text [slurp [file join $out pump_stage.sch]]
    lmap {prop value} {ad 2.54975 as 2.54975 pd 17.07 ps 17.07} { holds $text MN $prop $value }
} -result {1 1 1 1}

# Netlist a schematic as make netlists does
proc netlist {dir {cell pump_out}} {
    exec xschem -n -s -q -x --rcfile [file join $::root xschem xschemrc] --tcl {set undo_type memory} \
        --tcl {set top_is_subckt 1} -o $dir -N $cell.spice \
        [file join $dir $cell.sch] < /dev/null 2>@1
    return [slurp [file join $dir $cell.spice]]
}
# Check every device line of pump_out against its drain, gate, source and body, written out by hand
# MS6 (MS) carries PREV (node 5) onto NODE and MO NODE onto VPP, both gated by GA. MN ties GA to
# PREV and MP to X, both switched by NODE. MD and MDO are the start-up diodes PREV to NODE and NODE
# to VPP. MXA and MXB hold X and Y at VPP, in a p-well at VPP. MWA and MWB select PW, MWC and MWD
# select NW. CX boosts X from PREV and CY boosts Y from NODE.
test written_pump_out_netlists_with_its_sizes_and_ports {} -setup {
    set dir [file join $work net]
    file mkdir $dir
    file copy [file join $work once pump_out.sch] [file join $root xschem pump_out.sym] $dir
} -body {
    set n [netlist $dir]
    set want {
        {^\.subckt pump_out PREV NODE CLK VPP VSS$}
        {^XMS PREV GA NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.545 W=4\.225 nf=1 ad=1\.22525 as=1\.22525 pd=9\.03 ps=9\.03(?: |$)}
        {^XMN GA NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.555 W=8\.335 nf=1 ad=2\.41715 as=2\.41715 pd=17\.25 ps=17\.25(?: |$)}
        {^XMP GA NODE X NW sky130_fd_pr__pfet_g5v0d10v5 L=0\.565 W=8\.445 nf=1 ad=2\.44905 as=2\.44905 pd=17\.47 ps=17\.47(?: |$)}
        {^XMO NODE GA VPP NW sky130_fd_pr__pfet_g5v0d10v5 L=0\.575 W=19\.680 nf=4 ad=2\.8536 as=4\.2804 pd=20\.84 ps=31\.26(?: |$)}
        {^XMD PREV PREV NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.585 W=18\.555 nf=1 ad=5\.38095 as=5\.38095 pd=37\.69 ps=37\.69(?: |$)}
        {^XMDO NODE NODE VPP PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.585 W=18\.555 nf=1 ad=5\.38095 as=5\.38095 pd=37\.69 ps=37\.69(?: |$)}
        {^XMXA VPP Y X VPP sky130_fd_pr__nfet_g5v0d10v5 L=0\.595 W=2\.115 nf=1 ad=0\.61335 as=0\.61335 pd=4\.81 ps=4\.81(?: |$)}
        {^XMXB VPP X Y VPP sky130_fd_pr__nfet_g5v0d10v5 L=0\.595 W=2\.115 nf=1 ad=0\.61335 as=0\.61335 pd=4\.81 ps=4\.81(?: |$)}
        {^XMWA PREV NODE PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.605 W=1\.225 nf=1 ad=0\.35525 as=0\.35525 pd=3\.03 ps=3\.03(?: |$)}
        {^XMWB NODE PREV PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.605 W=1\.225 nf=1 ad=0\.35525 as=0\.35525 pd=3\.03 ps=3\.03(?: |$)}
        {^XMWC X Y NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0\.605 W=1\.225 nf=1 ad=0\.35525 as=0\.35525 pd=3\.03 ps=3\.03(?: |$)}
        {^XMWD Y X NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0\.605 W=1\.225 nf=1 ad=0\.35525 as=0\.35525 pd=3\.03 ps=3\.03(?: |$)}
        {^XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=33\.015 L=34\.020 MF=1 m=1$}
        {^XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=33\.015 L=34\.020 MF=1 m=1$}
        {^XCX X PREV sky130_fd_pr__cap_mim_m3_1 W=11\.005 L=12\.010 MF=1 m=1$}
        {^XCY Y NODE sky130_fd_pr__cap_mim_m3_1 W=11\.005 L=12\.010 MF=1 m=1$}
    }
    set missing {}
    foreach pattern $want {
        if {![regexp -line $pattern $n]} { lappend missing $pattern }
    }
    list $missing [llength [regexp -all -inline -line {^X\S+} $n]] [regexp -line {MF=[02-9]| m=[02-9]} $n]
} -result {{} 16 0}
test pump_out_schematic_pins_alone_give_the_same_order {without its symbol, xschem takes the pins' order} -setup {
    set dir [file join $work net_pins]
    file mkdir $dir
    file copy [file join $work once pump_out.sch] $dir
} -body {
    regexp -line {^\.subckt pump_out PREV NODE CLK VPP VSS$} [netlist $dir]
} -result 1

# Check every device line of pump_stage against its drain, gate, source and body, written out by hand
test written_pump_stage_netlists_with_its_wells_and_units {} -setup {
    set dir [file join $work net_stage]
    file mkdir $dir
    file copy [file join $work once pump_stage.sch] [file join $root xschem pump_stage.sym] $dir
} -body {
    set n [netlist $dir pump_stage]
    set want {
        {^\.subckt pump_stage PREV NODE NEXT CLK VSS$}
        {^XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.505 W=4\.115 nf=3 ad=0\.795567 as=0\.795567 pd=6\.64667 ps=6\.64667(?: |$)}
        {^XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.515 W=8\.225 nf=1 ad=2\.38525 as=2\.38525 pd=17\.03 ps=17\.03(?: |$)}
        {^XMP GATE NODE NEXT NW sky130_fd_pr__pfet_g5v0d10v5 L=0\.525 W=2\.335 nf=1 ad=0\.67715 as=0\.67715 pd=5\.25 ps=5\.25(?: |$)}
        {^XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1\.005 W=4\.445 nf=1 ad=1\.28905 as=1\.28905 pd=9\.47 ps=9\.47(?: |$)}
        {^XMWA PREV NODE PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.535 W=1\.115 nf=1 ad=0\.32335 as=0\.32335 pd=2\.81 ps=2\.81(?: |$)}
        {^XMWB NODE PREV PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0\.535 W=1\.115 nf=1 ad=0\.32335 as=0\.32335 pd=2\.81 ps=2\.81(?: |$)}
        {^XMWC NEXT NODE NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0\.535 W=1\.115 nf=1 ad=0\.32335 as=0\.32335 pd=2\.81 ps=2\.81(?: |$)}
        {^XMWD NODE NEXT NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0\.535 W=1\.115 nf=1 ad=0\.32335 as=0\.32335 pd=2\.81 ps=2\.81(?: |$)}
        {^XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=31\.005 L=32\.010 MF=1 m=1$}
        {^XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=31\.005 L=32\.010 MF=1 m=1$}
    }
    set missing {}
    foreach pattern $want {
        if {![regexp -line $pattern $n]} { lappend missing $pattern }
    }
    list $missing [llength [regexp -all -inline -line {^X\S+} $n]] [regexp -line {MF=[02-9]| m=[02-9]} $n]
} -result {{} 10 0}

# ---- pump_core's output capacitor, drawn from the unit count

# List the drawn units of a written pump_core as name W L top bottom, and the other records
proc drawn_units {dir} {
    set have [xschem_writer::instances [file join $dir pump_core.sch]]
    set out {}
    dict for {name props} $have {
        if {![regexp {^CO} $name]} { continue }
        set label l[string tolower $name]
        lappend out [list $name [xschem_writer::prop $props W] [xschem_writer::prop $props L] \
            [xschem_writer::prop $props MF] [xschem_writer::prop [dict get $have ${label}t] lab] \
            [xschem_writer::prop [dict get $have ${label}b] lab]]
    }
    return $out
}

# Write pump_core with other C_out sizes from a given input folder
proc write_core {name core {in ""}} {
    if {$in eq ""} { set in [file join $::work in] }
    set d $::distinct
    dict set d pump_core $core
    set out [file join $::work $name]
    xschem_writer::write $::root [params_file $name $d] $in $out
    return $out
}

test four_units_on_vdd_are_drawn {each its own instance, top on VPP and bottom on VDD} -body {
    drawn_units [file join $work once]
} -result {{CO1 29.005 28.010 1 VPP VDD} {CO2 29.005 28.010 1 VPP VDD} {CO3 29.005 28.010 1 VPP VDD} {CO4 29.005 28.010 1 VPP VDD}}

# Grow to six units from the written four, then shrink to two from the six: the units that go
# leave no instance or label behind.
test unit_count_grows_and_shrinks {} -body {
    set six [write_core six {cout_units 6 cout_w 29.005 cout_l 28.010 cout_plate vdd} [file join $work once]]
    set two [write_core two {cout_units 2 cout_w 29.005 cout_l 28.010 cout_plate vdd} $six]
    set have [xschem_writer::instances [file join $two pump_core.sch]]
    list [llength [drawn_units $six]] [lmap u [drawn_units $two] { lindex $u 0 }] \
        [lsort [lsearch -all -inline -regexp [dict keys $have] {^(CO|lco)}]]
} -result {6 {CO1 CO2} {CO1 CO2 lco1b lco1t lco2b lco2t}}
test series_pairs_are_drawn_through_cmid {} -body {
    drawn_units [write_core pairs {cout_units 4 cout_w 29.005 cout_l 28.010 cout_plate pair}]
} -result {{CO1A 29.005 28.010 1 VPP CMID} {CO1B 29.005 28.010 1 CMID VSS} {CO2A 29.005 28.010 1 VPP CMID} {CO2B 29.005 28.010 1 CMID VSS}}
test pairs_back_to_vdd_leave_no_pair {} -body {
    set back [write_core back {cout_units 3 cout_w 29.005 cout_l 28.010 cout_plate vdd} [file join $work pairs]]
    lmap u [drawn_units $back] { lindex $u 0 }
} -result {CO1 CO2 CO3}
test drawing_twice_gives_the_same_bytes {} -body {
    set a [write_core again_a {cout_units 5 cout_w 29.005 cout_l 28.010 cout_plate vdd}]
    set b [write_core again_b {cout_units 5 cout_w 29.005 cout_l 28.010 cout_plate vdd} $a]
    expr {[slurp [file join $a pump_core.sch]] eq [slurp [file join $b pump_core.sch]]}
} -result 1
test drawing_keeps_the_rest_of_pump_core {} -body {
    set a [split [slurp [file join $work in pump_core.sch]] \n]
    set b [split [slurp [file join $work once pump_core.sch]] \n]
    set first [lsearch -regexp $a {name=CO1$}]
    expr {[lrange $a 0 $first-1] eq [lrange $b 0 $first-1]}
} -result 1

# Refuse a count that cannot be drawn, and missing or unknown keys
proc refused {stem core} {
    set code [catch {write_core refused_$stem $core} message]
    list [expr {$code == 1 && ![file exists [file join $::work refused_$stem]]}] $message
}
foreach {stem core message} {
    pair_odd {cout_units 3 cout_w 29.005 cout_l 28.010 cout_plate pair}
        {*gives pump_core cout_units as '3', which the schematic cannot draw in series pairs (an odd count)}
    fraction {cout_units 2.5 cout_w 29.005 cout_l 28.010 cout_plate vdd}
        {*gives pump_core cout_units as '2.5', which the schematic cannot draw (no whole number of units)}
    negative {cout_units -1 cout_w 29.005 cout_l 28.010 cout_plate vdd}
        {*gives pump_core cout_units as '-1', which the schematic cannot draw*}
    garbled {cout_units many cout_w 29.005 cout_l 28.010 cout_plate vdd}
        {*gives pump_core cout_units as 'many', which the schematic cannot draw*}
    plate_unknown {cout_units 4 cout_w 29.005 cout_l 28.010 cout_plate vss}
        {*gives pump_core cout_plate as 'vss', neither vdd nor pair}
    no_plate {cout_units 4 cout_w 29.005 cout_l 28.010}
        {*no_plate.params has no cout_plate for cell pump_core}
    no_units {cout_w 29.005 cout_l 28.010 cout_plate vdd}
        {*no_units.params has no cout_units for cell pump_core}
    no_width {cout_units 4 cout_l 28.010 cout_plate vdd}
        {*no_width.params has no cout_w for cell pump_core}
    width_garbled {cout_units 4 cout_w 29.0x cout_l 28.010 cout_plate vdd}
        {*gives pump_core cout_w as '29.0x', no positive number}
} {
    test core_refused_$stem {it fails and writes nothing} -body [list refused $stem $core] \
        -match glob -result [list 1 $message]
}
test core_without_the_cell_fails {} -body {
    set d $distinct
    dict unset d pump_core
    xschem_writer::write $root [params_file no_core $d] [file join $work in] [file join $work no_core]
} -returnCodes error -match glob -result {*no_core.params has no cell pump_core}

# Name a unit that the saved file lacks or one past the count
test read_back_names_a_missing_unit {} -setup {
    set dir [file join $work lost_unit]
    file copy [file join $work once] $dir
    set f [open [file join $dir pump_core.sch]]
    set text [read $f]
    close $f
    set f [open [file join $dir pump_core.sch] w]
    puts -nonewline $f [string map {name=CO4 name=CO9} $text]
    close $f
} -body {
    set drawing [xschem_writer::drawn_units [xschem_writer::read_params $good] $good pump_core]
    xschem_writer::verify {} $dir [dict create pump_core $drawing]
} -returnCodes error -match glob -result {*pump_core.sch has no unit CO4*pump_core.sch holds CO9, past the 4 units drawn*}

# Netlist the written pump_core as make netlists does
test written_pump_core_netlists_the_stages_and_its_units {} -setup {
    set dir [file join $work net_core]
    file mkdir $dir
    file copy [file join $work once pump_core.sch] [file join $root xschem pump_core.sym] $dir
} -body {
    set n [netlist $dir pump_core]
    set top [lindex [regexp -inline {\.subckt pump_core .*?\.ends} $n] 0]
    set want {
        {^\.subckt pump_core VDD PHI1 PHI2 VPP VSS$}
        {^x1 VDD n1 n2 PHI1 VSS pump_stage$}
        {^x2 n1 n2 n3 PHI2 VSS pump_stage$}
        {^x3 n2 n3 n4 PHI1 VSS pump_stage$}
        {^x4 n3 n4 n5 PHI2 VSS pump_stage$}
        {^x5 n4 n5 n6 PHI1 VSS pump_stage$}
        {^x6 n5 n6 PHI2 VPP VSS pump_out$}
        {^XCO1 VPP VDD sky130_fd_pr__cap_mim_m3_1 W=29\.005 L=28\.010 MF=1 m=1$}
        {^XCO4 VPP VDD sky130_fd_pr__cap_mim_m3_1 W=29\.005 L=28\.010 MF=1 m=1$}
    }
    set missing {}
    foreach pattern $want {
        if {![regexp -line $pattern $top]} { lappend missing $pattern }
    }
    list $missing [llength [regexp -all -inline -line {^[xX]\S+} $top]] \
        [regexp -line {MF=[02-9]| m=[02-9]} $top] [regexp -line {^\.subckt pump_stage PREV NODE NEXT CLK VSS$} $n] \
        [regexp -line {^\.subckt pump_out PREV NODE CLK VPP VSS$} $n]
} -result {{} 10 0 1 1}
test written_pairs_netlist_through_cmid {} -setup {
    set dir [file join $work net_pairs]
    file mkdir $dir
    file copy [file join $work pairs pump_core.sch] [file join $root xschem pump_core.sym] $dir
} -body {
    set n [netlist $dir pump_core]
    list [regexp -all -line {^XCO[12]A VPP CMID sky130_fd_pr__cap_mim_m3_1 W=29\.005 L=28\.010 MF=1 m=1$} $n] \
        [regexp -all -line {^XCO[12]B CMID VSS sky130_fd_pr__cap_mim_m3_1 W=29\.005 L=28\.010 MF=1 m=1$} $n]
} -result {2 2}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
