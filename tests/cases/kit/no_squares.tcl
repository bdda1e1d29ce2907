# Kit file with an extent but no source and drain squares, for the schematic writer tests
namespace eval kit {
    variable sd_extent_um 0.29
}
