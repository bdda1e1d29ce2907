# Specification reader tests
package require tcltest
package require json
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool lib spec.tcl]

# Make a scratch folder
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spec.test.[pid]]
file mkdir $tmp
tcltest::configure -tmpdir $tmp {*}$argv

set cases [file join $root tests cases spec]
set limits [file join $root signoff vpp_pump.limits.toml]
set pvt [file join $root signoff vpp_pump_pvt.limits.toml]
set toml2json [file join $root tool toml2json.py]

# Name a case file
proc case {name} {
    return [file join $::cases $name]
}

# Read one file through tomllib without its includes
proc alone {path} {
    return [json::json2dict [exec python3 $::toml2json $path]]
}

# List the corners of one file alone
proc corner_names_alone {path} {
    set names {}
    foreach c [dict get [alone $path] corner] {
        lappend names [dict get $c name]
    }
    return $names
}

# Run toml2json and return its exit status
proc toml2json_exit {args} {
    if {[catch {exec python3 $::toml2json {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        return [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return 0
}

# --- The real specification -----------------------------------------------------------------------

test pvt_gives_fifteen_corners_and_fifteen_rows {the include is resolved and merged} -body {
    set s [spec::load $pvt]
    list [llength [spec::corner_names $s]] [llength [spec::row_names $s]]
} -result {15 15}

test pvt_alone_through_tomllib_gives_twelve_corners_no_rows {tomllib alone ignores the include} -body {
    set d [alone $pvt]
    list [llength [dict get $d corner]] [dict exists $d spec]
} -result {12 0}

test pvt_corners_come_included_first_then_its_own {merge order: tt_27, ss_120, ff_m40, then the pvt file's} -body {
    set names [spec::corner_names [spec::load $pvt]]
    expr {[lrange $names 0 2] eq {tt_27 ss_120 ff_m40}
        && [lrange $names 3 end] eq [corner_names_alone $pvt]}
} -result 1

test pvt_rows_are_those_of_the_included_file {the pvt file adds corners, not rows} -body {
    expr {[spec::row_names [spec::load $pvt]] eq [spec::row_names [spec::load $limits]]}
} -result 1

test pvt_files_lists_both_files_in_the_order_opened {files: the pvt file, then its include} -body {
    lmap f [dict get [spec::load $pvt] files] {file tail $f}
} -result {vpp_pump_pvt.limits.toml vpp_pump.limits.toml}

test limits_gives_three_corners_and_fifteen_rows {the CI specification} -body {
    set s [spec::load $limits]
    list [spec::corner_names $s] [llength [spec::row_names $s]] [dict get $s kind] [dict get $s kit]
} -result {{tt_27 ss_120 ff_m40} 15 analog sky130}

test tt_27_params_are_the_benches_operating_conditions {iload 10 uA, cload 10 pF, fclk 100 MHz, vref 0.6 V} -body {
    set p [dict get [spec::corner [spec::load $limits] tt_27] params]
    list [dict keys $p] [expr {[dict get $p iload] == 10e-6 && [dict get $p cload] == 10e-12
        && [dict get $p fclk] == 100e6 && [dict get $p vref] == 0.6}]
} -result {{iload cload fclk vref} 1}

test tt_27_reads_process_vdd_temp {a corner's own values} -body {
    set c [spec::corner [spec::load $limits] tt_27]
    list [dict get $c process] [expr {[dict get $c vdd] == 1.2}] [dict get $c temp]
} -result {tt 1 27}

test ss_120_has_res_and_cap_high {res and cap as given} -body {
    set c [spec::corner [spec::load $limits] ss_120]
    list [dict get $c res] [dict get $c cap]
} -result {high high}

test tt_27_res_and_cap_default_to_nom {res and cap "nom" where absent} -body {
    set c [spec::corner [spec::load $limits] tt_27]
    list [dict get $c res] [dict get $c cap]
} -result {nom nom}

test load45_min_is_at_45_uA_and_stretch {at and stretch read from the row} -body {
    set r [spec::row [spec::load $limits] load45_min]
    list [dict keys [dict get $r at]] [expr {[dict get $r at iload] == 4.5e-05}] \
        [dict get $r stretch] [dict get $r figure] [dict get $r cell]
} -result {iload 1 1 heavy.vout_min vpp_pump}

test trip_mc_has_40_samples_and_both_bounds {samples and a two-sided row} -body {
    set r [spec::row [spec::load $limits] trip_mc]
    list [dict get $r samples] [expr {[dict get $r min] == 5.0}] [expr {[dict get $r max] == 5.6}]
} -result {40 1 1}

test vout_max_has_max_only {min and max are present only where given} -body {
    set r [spec::row [spec::load $limits] vout_max]
    list [dict exists $r min] [dict exists $r max]
} -result {0 1}

test a_binding_row_has_the_defaults {at {}, samples 0, stretch 0 where absent} -body {
    set r [spec::row [spec::load $limits] vout_min]
    list [dict get $r at] [dict get $r samples] [dict get $r stretch]
} -result {{} 0 0}

test width_has_no_cell {cell "" where absent} -body {
    dict get [spec::row [spec::load $limits] width] cell
} -result {}

test json_from_toml2json_reads_as_the_toml {a .json made by toml2json gives the same corners and rows} -body {
    set json [file join $tmp vpp_pump_pvt.json]
    exec python3 $toml2json $pvt $json
    set a [spec::load $pvt]
    set b [spec::load $json]
    list [expr {[dict get $a corners] eq [dict get $b corners]}] \
        [expr {[dict get $a rows] eq [dict get $b rows]}] [dict get $b kind] [dict get $b kit]
} -cleanup {
    file delete $json
} -result {1 1 analog sky130}

test root_may_be_given {ROOT names the project root for includes and kits} -body {
    llength [spec::corner_names [spec::load $pvt $root]]
} -result 15

# --- Accessors ------------------------------------------------------------------------------------

test corner_unknown_lists_the_corners_there_are {spec::corner on a missing name} -body {
    spec::corner [spec::load $limits] sf_m40
} -returnCodes error -match glob -result {*no corner "sf_m40"*tt_27, ss_120, ff_m40}

test row_unknown_lists_the_rows_there_are {spec::row on a missing name} -body {
    spec::row [spec::load $limits] gain
} -returnCodes error -match glob -result {*no row "gain"*vout_min*}

# --- Small cases ----------------------------------------------------------------------------------

test good_case_reads_one_corner_one_row {the least good specification} -body {
    set s [spec::load [case good.toml]]
    list [spec::corner_names $s] [spec::row_names $s] [dict get $s rows vout_min]
} -result {tt_27 vout_min {figure reg.vout_min min 5.0 unit V at {} samples 0 stretch 0 cell {} about {}}}

test include_puts_the_included_first {corners and rows of the included file come first} -body {
    set s [spec::load [case includes_good.toml]]
    list [spec::corner_names $s] [spec::row_names $s] [llength [dict get $s files]]
} -result {{tt_27 ss_120} {vout_min vout_max} 2}

test include_takes_kind_and_kit_from_the_included {the includer gives neither} -body {
    set s [spec::load [case includes_good.toml]]
    list [dict get $s kind] [dict get $s kit]
} -result {analog sky130}

test other_row_keys_pass_through {at arrays, corners, statistic; further params kept} -body {
    set s [spec::load [case row_options.toml]]
    set r [spec::row $s trip_sigma]
    list [dict get $r at] [dict get $r corners] [dict get $r statistic] [dict get $r samples] \
        [dict get [spec::corner $s tt_27] params vddio]
} -result {{temp {-40 120} cload 4p} tt_27 sigma 40 3.3}

# Refuse each bad case
foreach {name file glob} {
    missing_file_is_an_error            absent.toml                     {*absent.toml*no such file*}
    garbled_toml_passes_on_the_parse_error garbled.toml                 {*garbled.toml*garbled TOML*line 3*}
    garbled_json_is_an_error            garbled.json                    {*garbled.json*garbled JSON*}
    duplicate_corner_is_an_error        duplicate_corner.toml           {*duplicate_corner.toml*duplicate corner "tt_27"*}
    duplicate_corner_across_include_is_an_error duplicate_corner_include.toml {*duplicate_corner_include.toml*duplicate corner "tt_27"*good.toml*}
    duplicate_row_is_an_error           duplicate_row.toml              {*duplicate row "vout_min"*}
    row_without_bound_is_an_error       row_without_bound.toml          {*row "vout_min"*neither min nor max*}
    row_without_figure_is_an_error      row_without_figure.toml         {*row "vout_min"*no figure*}
    corner_without_vref_is_an_error     corner_without_vref.toml        {*corner "tt_27"*params*no vref*}
    corner_without_params_is_an_error   corner_without_params.toml      {*corner "tt_27"*no params*}
    vdd_not_a_number_is_an_error        vdd_not_number.toml             {*corner "tt_27"*vdd is a string*wants a number*}
    vdd_quoted_is_not_a_number          vdd_quoted.toml                 {*vdd is a string (1.2)*wants a number*}
    stretch_not_a_boolean_is_an_error   stretch_not_boolean.toml        {*row "efficiency"*stretch*wants a boolean*}
    unknown_key_in_a_row_is_an_error    row_unknown_key.toml            {*row "vout_min"*unknown key "limit"*}
    unknown_key_in_a_corner_is_an_error corner_unknown_key.toml         {*corner "tt_27"*unknown key "voltage"*}
    unknown_key_at_top_is_an_error      top_unknown_key.toml            {*top_unknown_key.toml: unknown key "corners"*}
    unknown_kit_is_an_error             nokit.toml                      {*unknown kit "nokit"*}
    kit_disagreeing_with_include_is_an_error kit_disagrees.toml         {*kit "nokit" disagrees*sky130*}
    kind_other_than_analog_is_an_error  kind_not_analog.toml            {*kind "block"*}
    include_loop_is_an_error            loop_a.toml                     {*include loop*loop_a.toml -> *loop_b.toml -> *loop_a.toml}
    missing_include_target_is_an_error  include_missing.toml            {*include "tests/cases/spec/absent.toml": no such file*}
} {
    test $name "spec::load refuses [file tail $file]" -body {
        spec::load [case $file]
    } -returnCodes error -match glob -result $glob
}

# --- toml2json on the command line ----------------------------------------------------------------

test toml2json_exits_2_on_garbled_toml {make spec stops on a garbled limits file} -body {
    toml2json_exit [case garbled.toml]
} -result 2

test toml2json_exits_2_on_a_missing_file {and on a missing one} -body {
    toml2json_exit [case absent.toml]
} -result 2

test toml2json_writes_no_out_on_garbled_toml {no half-made JSON for make to trust} -body {
    set out [file join $tmp garbled.json]
    toml2json_exit [case garbled.toml] $out
    file exists $out
} -cleanup {
    file delete $out
} -result 0

test toml2json_out_equals_stdout {OUT holds what stdout shows} -body {
    set out [file join $tmp good.json]
    exec python3 $toml2json [case good.toml] $out
    set f [open $out]
    set written [read -nonewline $f]
    close $f
    expr {$written eq [exec python3 $toml2json [case good.toml]]}
} -cleanup {
    file delete $out
} -result 1

# Read the failure count before cleanupTests resets it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $tmp
exit [expr {$failed > 0}]
