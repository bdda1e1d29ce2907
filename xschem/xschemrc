# xschem set-up for wimble-pump

# Source the kit's rc before appending, because it empties XSCHEM_LIBRARY_PATH.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add this folder to the library path
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
