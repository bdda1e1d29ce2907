* Study netlist of pump_out, copied from /tmp/pump_out.spice of the junction study
.param ext=0.29

* Output stage as built, two units
.subckt pump_out PREV NODE CLK VPP VSS
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W=18 ad={18*ext} as={18*ext} pd={2*(18+ext)} ps={2*(18+ext)}
XMO NODE NODE VPP VSS sky130_fd_pr__nfet_05v0_nvt L=1 W=18 ad={18*ext} as={18*ext} pd={2*(18+ext)} ps={2*(18+ext)}
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
