# Kit file whose extent carries a unit: the schematic writer and the layout generator must refuse it.
namespace eval kit {
    variable sd_extent_um 0.29um
}
