# Kit file that stops with a Tcl error: the schematic writer must refuse it.
namespace eval kit {
    variable sd_extent_um [no_such_command]
}
