#!/usr/bin/env tclsh
# write_schematics: every schematic of xschem/ that xschem_writer maps, with the sizes of a
# parameter file, written into OUT_DIR (xschem/ itself for `make schematics`).
#   tclsh tool/write_schematics.tcl PARAMS_FILE OUT_DIR
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool lib xschem.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tool/write_schematics.tcl PARAMS_FILE OUT_DIR"
    exit 2
}
lassign $argv params out
if {[catch {xschem_writer::write $root $params [file join $root xschem] $out} files]} {
    puts stderr $files
    exit 1
}
foreach f $files {
    puts "wrote $f"
}
