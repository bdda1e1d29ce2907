#!/usr/bin/env tclsh
# Schematic writer

# Load the writer
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool lib xschem.tcl]

# Check the arguments
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tool/write_schematics.tcl PARAMS_FILE OUT_DIR"
    exit 2
}

# Write the schematics
lassign $argv params out
if {[catch {xschem_writer::write $root $params [file join $root xschem] $out} files]} {
    puts stderr $files
    exit 1
}
foreach f $files {
    puts "wrote $f"
}
