* Candidate stages of the junction study (hand netlists, S/D areas W x 0.29 um)
.param ext=0.29

* V0 as built: p-well at PREV, deep n-well and MP's n-well at NEXT
.subckt st_v0 PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=2.03 wmd=4.055
rpw PW PREV 1
rnw NW NEXT 1
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wms} ad={wms*ext} as={wms*ext} pd={2*(wms+ext)} ps={2*(wms+ext)}
XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wmn} ad={wmn*ext} as={wmn*ext} pd={2*(wmn+ext)} ps={2*(wmn+ext)}
XMP GATE NODE NEXT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wmp} ad={wmp*ext} as={wmp*ext} pd={2*(wmp+ext)} ps={2*(wmp+ext)}
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W={wmd} ad={wmd*ext} as={wmd*ext} pd={2*(wmd+ext)} ps={2*(wmd+ext)}
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends

* V1 selected wells: p-well the lower of PREV and NODE, deep n-well (and MP) the higher of NODE and NEXT
.subckt st_v1 PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=8.12 wmd=4.055 wsel=1.0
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

* V2 as V1, and MP in an n-well of its own, the higher of NEXT and GATE
.subckt st_v2 PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=8.12 wmd=4.055 wsel=1.0
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wms} ad={wms*ext} as={wms*ext} pd={2*(wms+ext)} ps={2*(wms+ext)}
XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wmn} ad={wmn*ext} as={wmn*ext} pd={2*(wmn+ext)} ps={2*(wmn+ext)}
XMP GATE NODE NEXT NWP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wmp} ad={wmp*ext} as={wmp*ext} pd={2*(wmp+ext)} ps={2*(wmp+ext)}
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W={wmd} ad={wmd*ext} as={wmd*ext} pd={2*(wmd+ext)} ps={2*(wmd+ext)}
XWA PREV NODE PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWB NODE PREV PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWC NEXT NODE NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWD NODE NEXT NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWE NEXT GATE NWP NWP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWF GATE NEXT NWP NWP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends

* N1 a native diode alone as the first stage
.subckt st_n1 PREV NODE NEXT CLK VSS wmd=8.11
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W={wmd} ad={wmd*ext} as={wmd*ext} pd={2*(wmd+ext)} ps={2*(wmd+ext)}
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends

* Output stage as built, two units
.subckt out_v0 PREV NODE CLK VPP VSS
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W=18 ad={18*ext} as={18*ext} pd={2*(18+ext)} ps={2*(18+ext)}
XMO NODE NODE VPP VSS sky130_fd_pr__nfet_05v0_nvt L=1 W=18 ad={18*ext} as={18*ext} pd={2*(18+ext)} ps={2*(18+ext)}
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends

* st_w2: p-well the lower of PREV and NODE, deep n-well (and MP) the higher of NODE and NEXT
.subckt st_w2 PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=8.12 wmd=4.055 wsel=2.0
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


* st_w4: p-well the lower of PREV and NODE, deep n-well (and MP) the higher of NODE and NEXT
.subckt st_w4 PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=8.12 wmd=4.055 wsel=4.0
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


* st_c4: p-well the lower of PREV and NODE, deep n-well (and MP) the higher of NODE and NEXT
.subckt st_c4 PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=8.12 wmd=4.055 wsel=4.0
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wms} ad={wms*ext} as={wms*ext} pd={2*(wms+ext)} ps={2*(wms+ext)}
XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wmn} ad={wmn*ext} as={wmn*ext} pd={2*(wmn+ext)} ps={2*(wmn+ext)}
XMP GATE NODE NEXT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wmp} ad={wmp*ext} as={wmp*ext} pd={2*(wmp+ext)} ps={2*(wmp+ext)}
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W={wmd} ad={wmd*ext} as={wmd*ext} pd={2*(wmd+ext)} ps={2*(wmd+ext)}
XWA PREV NODE PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWB NODE PREV PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWC NEXT NODE NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWD NODE NEXT NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XCP PW PREV sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends


* st_n4: p-well the lower of PREV and NODE, deep n-well (and MP) the higher of NODE and NEXT
.subckt st_n4 PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=8.12 wmd=4.055 wsel=1.0
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wms} ad={wms*ext} as={wms*ext} pd={2*(wms+ext)} ps={2*(wms+ext)}
XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wmn} ad={wmn*ext} as={wmn*ext} pd={2*(wmn+ext)} ps={2*(wmn+ext)}
XMP GATE NODE NEXT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wmp} ad={wmp*ext} as={wmp*ext} pd={2*(wmp+ext)} ps={2*(wmp+ext)}
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W={wmd} ad={wmd*ext} as={wmd*ext} pd={2*(wmd+ext)} ps={2*(wmd+ext)}
XWA PREV NODE PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWB NODE PREV PW PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWC NEXT NODE NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XWD NODE NEXT NW NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wsel} ad={wsel*ext} as={wsel*ext} pd={2*(wsel+ext)} ps={2*(wsel+ext)}
XCN NW NEXT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends


* st_t4: p-well at PREV, deep n-well and MP's n-well at NEXT
.subckt st_t4 PREV NODE NEXT CLK VSS wms=4.055 wmn=8.11 wmp=8.12 wmd=4.055
rpw PW PREV 1
rnw NW NEXT 1
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wms} ad={wms*ext} as={wms*ext} pd={2*(wms+ext)} ps={2*(wms+ext)}
XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wmn} ad={wmn*ext} as={wmn*ext} pd={2*(wmn+ext)} ps={2*(wmn+ext)}
XMP GATE NODE NEXT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wmp} ad={wmp*ext} as={wmp*ext} pd={2*(wmp+ext)} ps={2*(wmp+ext)}
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W={wmd} ad={wmd*ext} as={wmd*ext} pd={2*(wmd+ext)} ps={2*(wmd+ext)}
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends


* T2 wells two nodes away: p-well at node k-2 (PREV2), deep n-well and MP's n-well at node k+2 (NEXT2)
.subckt st_t2 PREV NODE NEXT CLK VSS PREV2 NEXT2 wms=4.055 wmn=8.11 wmp=8.11 wmd=4.055
rpw PW PREV2 1
rnw NW NEXT2 1
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wms} ad={wms*ext} as={wms*ext} pd={2*(wms+ext)} ps={2*(wms+ext)}
XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wmn} ad={wmn*ext} as={wmn*ext} pd={2*(wmn+ext)} ps={2*(wmn+ext)}
XMP GATE NODE NEXT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wmp} ad={wmp*ext} as={wmp*ext} pd={2*(wmp+ext)} ps={2*(wmp+ext)}
XMD PREV PREV NODE VSS sky130_fd_pr__nfet_05v0_nvt L=1 W={wmd} ad={wmd*ext} as={wmd*ext} pd={2*(wmd+ext)} ps={2*(wmd+ext)}
XC1 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 NODE CLK sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
