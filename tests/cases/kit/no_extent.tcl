# Kit file without the source and drain extent: the schematic writer and the layout generator must refuse it.
namespace eval kit {
    variable grid_um 0.005
}
