* Device ratings for the bench tests

* Set the ratings that the hand values use
.param r_mim_v_max=5.0 r_nvt_vds_max=5.5 r_nvt_vbs_min=-5.5 r_hvn_vds_max=11.0 r_hvn_vgs_max=5.5
.param r_hvp_vds_min=-11.0 r_hvp_vgs_min=-5.5

* Judge the ratings while VPP is at most 5.6 V
.param band_vpp_max=5.6
