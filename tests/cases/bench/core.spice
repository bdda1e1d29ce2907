* Output capacitor for the bench tests

* Place one unit from VPP to VSS
xcout1 vpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
