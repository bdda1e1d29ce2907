# The sky130 kit as pumpsize sees it: the grid, the devices the project uses and the model
# library. The SG13G2 port is another file like this one (architecture 4).
# Voltage ratings, each with its source, come with the SOA check (architecture 8); not yet here.
namespace eval kit {
    variable name sky130
    # Every dimension is rounded to this grid before it is written (architecture 4, size).
    variable grid_um 0.005
    variable devices {
        sky130_fd_pr__nfet_g5v0d10v5
        sky130_fd_pr__pfet_g5v0d10v5
        sky130_fd_pr__nfet_05v0_nvt
        sky130_fd_pr__cap_mim_m3_1
        sky130_fd_pr__nfet_01v8_lvt
        sky130_fd_pr__pfet_01v8_lvt
        sky130_fd_pr__res_xhigh_po_0p35
    }
    # Relative to PDK_ROOT; the corner is chosen by the library's section (tt, ss, ...).
    variable models sky130A/libs.tech/combined/sky130.lib.spice
    # cap_mim_m3_1 as the model computes it, C = ca * (W + dw) * (L + dw), by the corner's cap
    # setting: sw_cap_mim_ca and sw_cap_mim_dw of continuous/parameters_cap_{nom,high,low}.spice
    # under the library's folder (corner_factor 1). The tool's device tables (issue 4) will
    # measure it instead.
    variable mim {
        nom  {ca_f_per_um2 2.00e-15 dw_um 0.150}
        high {ca_f_per_um2 2.23e-15 dw_um 0.245}
        low  {ca_f_per_um2 1.78e-15 dw_um 0.055}
    }
    # What pumpsize reads of the kit, as one dict.
    variable data [dict create name $name grid_um $grid_um devices $devices models $models mim $mim]
}
