** pump_stage with MS drawn twice, which the comparison must not pick one of
.subckt pump_stage PREV NODE NEXT CLK VSS
XMS PREV GATE NODE PW sky130_fd_pr__nfet_g5v0d10v5 L=0.500 W=4.055 nf=1 ad=1.17595 as=1.17595 pd=8.69 ps=8.69 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMS2 NODE GATE PREV PW sky130_fd_pr__nfet_g5v0d10v5 L=0.500 W=4.055 nf=1 ad=1.17595 as=1.17595 pd=8.69 ps=8.69 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
