# Kit file with a zero extent: the schematic writer must refuse it.
namespace eval kit {
    variable sd_extent_um 0
}
