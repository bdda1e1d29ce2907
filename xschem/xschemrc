# xschem set-up of wimble-pump: the kit's rc file, this folder on the library path, and the
# sizes from design/vpp_pump.params, which schematic and layout both read.

# The kit's rc empties XSCHEM_LIBRARY_PATH first, so it is sourced before anything is appended.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Schematics take their sizes as W="tcleval([pump_params::get pump_stage ms_w])", evaluated
# when netlisting, so the numbers live in the parameter file alone.
namespace eval pump_params {
    variable file [file join [file dirname [file dirname [file normalize [info script]]]] \
        design vpp_pump.params]

    # xschem turns a failed tcleval() into '?' and still exits 0, and prints nothing unless on a
    # terminal, so a batch run (no X) ends with status 1 instead of writing W=? into a netlist.
    proc fail {message} {
        puts stderr "pump_params: $message"
        if {![info exists ::has_x]} {
            exit 1
        }
        return -code error -level 2 "pump_params: $message"
    }

    # The parameter file as a dict; '#' lines are comments, which a Tcl dict does not allow.
    proc load {} {
        variable file
        if {[catch {open $file r} fd]} {
            fail "cannot read $file: $fd"
        }
        set text [read $fd]
        close $fd
        return [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    }

    # One size of one cell; a missing cell or key is an error, never a default.
    proc get {cell key} {
        variable file
        set sizes [load]
        if {![dict exists $sizes $cell $key]} {
            fail "no $key for cell $cell in $file"
        }
        return [dict get $sizes $cell $key]
    }
}
