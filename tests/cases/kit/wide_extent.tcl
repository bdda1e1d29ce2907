# Kit file with a wider extent, 0.31 um, for the schematic writer tests
namespace eval kit {
    variable sd_extent_um 0.31
    variable sd_squares_um 0.14
}
