# sky130 kit
namespace eval kit {
    variable name sky130

    # Round every dimension to the manufacturing grid before it is written (rule x.1b, the
    # ongrid(0.005) checks of libs.tech/klayout/drc/sky130A_mr.drc)
    variable grid_um 0.005

    # List the devices the project uses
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

    # Give each device's range in V, as {min max}, where the SPICE models are valid
    # The ranges are taken from the SKY130 device documentation (skywater-pdk,
    # docs/rules/device-details/*/index.rst), section "Operating Voltages where SPICE models are
    # valid" of these pages:
    #   cap_mim_m3_1        "MiM Capacitor", |Vc0 - Vc1|
    #   nfet_05v0_nvt       "5.0V native NMOS FET"
    #   nfet_g5v0d10v5      "5.0V/10.5V NMOS FET"
    #   pfet_g5v0d10v5      "5.0V/10.5V PMOS FET"
    #   nfet_01v8_lvt       "1.8V low-VT NMOS FET"
    #   pfet_01v8_lvt       "1.8V low-VT PMOS FET"
    #   res_xhigh_po_0p35   "P- poly precision resistors", |Vr0 - Vr1|, section "Operating ranges
    #                       where SPICE models are valid"
    # The PMOS ranges keep the pages' own signs, so VDS and VGS run negative and VBS positive.
    # The v of a two-terminal device is the magnitude across it. The resistor page also limits the
    # current to 500 uA per um of width (100 uA/um preferred), which is not carried here.
    #
    # Take a FET's source as the lower of its two channel terminals for an NMOS (source lower) and
    # the higher for a PMOS (source higher), and its VGS and VBS against that terminal, whichever
    # way the device conducts. The same sections name no source and give no VBD or VGD, as in
    #   "5.0V native NMOS FET": VDS = 0 to 5.5V, VGS = 0 to 5.5V, VBS = +0.3 to -5.5V
    #   "5.0V/10.5V NMOS FET":  VDS = 0 to 11.0V, VGS = 0 to 5.5V, VBS = 0 to -5.5V
    # This is the model's own frame, because BSIM4 swaps source and drain so that an NMOS's VDS
    # never runs below 0 (a PMOS's never above), the only sign these ranges admit. The body against
    # the other terminal is then bounded through VBS - VDS alone (down to -11 V for the native).
    variable ratings {
        sky130_fd_pr__cap_mim_m3_1      {v {0 5.0}}
        sky130_fd_pr__nfet_05v0_nvt     {source lower vds {0 5.5} vgs {0 5.5} vbs {-5.5 0.3}}
        sky130_fd_pr__nfet_g5v0d10v5    {source lower vds {0 11.0} vgs {0 5.5} vbs {-5.5 0}}
        sky130_fd_pr__pfet_g5v0d10v5    {source higher vds {-11.0 0} vgs {-5.5 0} vbs {0 5.5}}
        sky130_fd_pr__nfet_01v8_lvt     {source lower vds {0 1.95} vgs {0 1.95} vbs {-1.95 0.3}}
        sky130_fd_pr__pfet_01v8_lvt     {source higher vds {-1.95 0} vgs {-1.95 0} vbs {-0.1 1.95}}
        sky130_fd_pr__res_xhigh_po_0p35 {v {0 5.0}}
    }

    # Give the source and drain diffusion of the kit's MOS generator, from the gate edge to the
    # diffusion's edge, in um. Magic's sky130 generator (magic::gencell_makecell) draws every
    # 5 V device at this extent, and each diffusion between two fingers exactly this wide. The
    # schematic writer turns it into ad, as, pd and ps, and layout/pump_stage.tcl stops if the
    # drawn extent differs, so the two views keep the same junctions.
    variable sd_extent_um 0.29

    # Give the source and drain squares as nrd x W, in um. It is the models' own default,
    # nrd = nrs = 0.14/w in every MOS subcircuit of continuous/models_fet.spice, which the
    # extracted netlist leaves in force because Magic writes no nrd or nrs. The kit's symbols
    # would write 0.29/W instead, so the writer sets this.
    variable sd_squares_um 0.14

    # Collect what pumpsize reads into one dict
    variable data [dict create name $name grid_um $grid_um devices $devices models $models mim $mim \
        ratings $ratings sd_extent_um $sd_extent_um sd_squares_um $sd_squares_um]
}
