* Study netlist of pump_stage with selected wells, copied from /tmp/stage.spice of the junction study
.param ext=0.29

* V1 selected wells: p-well the lower of PREV and NODE, deep n-well (and MP) the higher of NODE and NEXT
.subckt pump_stage PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=8.12 wmd=4.055 wsel=1.0
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wms} ad={wms*ext} as={wms*ext} pd={2*(wms+ext)} ps={2*(wms+ext)}
XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wmn} ad={wmn*ext} as={wmn*ext} pd={2*(wmn+ext)} ps={2*(wmn+ext)}
XMP GATE NODE NEXT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wmp} ad={wmp*ext} as={wmp*ext} pd={2*(wmp+ext)} ps={2*(wmp+ext)}
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W={wmd} ad={wmd*ext} as={wmd*ext} pd={2*(wmd+ext)} ps={2*(wmd+ext)}
XWA PREV NODE PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWB NODE PREV PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWC NEXT NODE NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWD NODE NEXT NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends

