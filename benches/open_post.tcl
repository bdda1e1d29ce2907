#!/usr/bin/env tclsh
# Open bench prediction error

# Load the readers
set root [file dirname [file dirname [file normalize [info script]]]]
foreach lib {ngspice runlog openloop} {
    source [file join $root tool lib $lib.tcl]
}

# Read the options and signoff's run
proc main {argv} {
    global root env
    set predictions [file join $root benches open.predictions]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--predictions"} {
        set predictions [lindex $argv 1]
    } elseif {[llength $argv]} {
        return -code error "usage: tclsh benches/open_post.tcl ?--predictions FILE?"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            return -code error "$name is not set (signoff sets it for a post script)"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)

    # Compare the simulated output with its prediction
    set simulated [runlog::figure [file join $env(SIGNOFF_DIR) run.log] vout_open]
    lassign [openloop::lookup [openloop::read $predictions] $predictions $corner $vdd] predicted
    set error [openloop::error_pct $predicted $simulated]
    puts [format "open_post: %s at %s V, vout_open predicted %.6f V, simulated %.6f V" \
        $corner $vdd $predicted $simulated]
    puts [format "vout_err_pct = %.4f" $error]
}

# Run and fail with the reason
if {[catch {main $argv} message]} {
    puts stderr "open_post: $message"
    exit 1
}
