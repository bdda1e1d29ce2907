** pump_stage as netlisted with lvs_netlist, whose MOS lines carry no junctions
.subckt pump_stage PREV NODE NEXT CLK VSS
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.500 W=4.055 nf=1 m=1
XMN GATE NODE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.500 W=8.110 nf=1 m=1
.ends
