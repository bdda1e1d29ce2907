# xschem set-up of wimble-pump: the kit's rc file and this folder on the library path.
# The schematics hold their sizes as numbers, written from design/vpp_pump.params by
# tool/lib/xschem.tcl (make schematics), so netlisting reads nothing else.

# The kit's rc empties XSCHEM_LIBRARY_PATH first, so it is sourced before anything is appended.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
