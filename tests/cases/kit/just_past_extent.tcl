# Kit file whose extent is 0.2 nm off the drawn 0.29 um, past the generator's 0.1 nm
namespace eval kit {
    variable sd_extent_um 0.2902
}
