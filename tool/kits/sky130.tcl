# sky130 kit
namespace eval kit {
    variable name sky130

    # Round every dimension to the manufacturing grid before it is written (rule x.1b, the
    # ongrid(0.005) checks of libs.tech/klayout/drc/sky130A_mr.drc)
    variable grid_um 0.005

    # Devices the project uses. No voltage ratings are listed yet, because the device-rating
    # check is not built.
    variable devices {
        sky130_fd_pr__nfet_g5v0d10v5
        sky130_fd_pr__pfet_g5v0d10v5
        sky130_fd_pr__nfet_05v0_nvt
        sky130_fd_pr__cap_mim_m3_1
        sky130_fd_pr__nfet_01v8_lvt
        sky130_fd_pr__pfet_01v8_lvt
        sky130_fd_pr__res_xhigh_po_0p35
    }

    # Find the models under PDK_ROOT and choose the corner by the library's section (tt, ss, ...)
    variable models sky130A/libs.tech/combined/sky130.lib.spice

    # Give cap_mim_m3_1 as the model computes it, C = ca * (W + dw) * (L + dw), by cap setting, from
    # sw_cap_mim_ca and sw_cap_mim_dw of continuous/parameters_cap_{nom,high,low}.spice beside the
    # library (corner_factor 1). The sizing reads the measured MIM table, and tests/devices.test
    # checks that table against these figures.
    variable mim {
        nom  {ca_f_per_um2 2.00e-15 dw_um 0.150}
        high {ca_f_per_um2 2.23e-15 dw_um 0.245}
        low  {ca_f_per_um2 1.78e-15 dw_um 0.055}
    }

    # Collect what pumpsize reads into one dict
    variable data [dict create name $name grid_um $grid_um devices $devices models $models mim $mim]
}
