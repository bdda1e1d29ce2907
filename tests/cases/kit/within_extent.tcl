# Kit file whose extent is 0.05 nm off the drawn 0.29 um, within the generator's 0.1 nm
namespace eval kit {
    variable sd_extent_um 0.29005
}
