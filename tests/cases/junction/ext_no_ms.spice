* pump_stage, extracted, with MS's gate on NODE in place of GATE: no device is MS
.subckt pump_stage PREV NODE NEXT CLK VSS
X5 gate__label0xt1 NODE__label2xt8 PREV__label1xt0 pw__label4xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=2.3519 pd=16.8 as=2.3519 ps=16.8 w=8.11 l=0.5
X6 PREV__label1xt2 NODE__label2xt1 NODE__label2xt0 pw__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=1.1774 pd=8.7 as=1.1774 ps=8.7 w=4.06 l=0.5
.ends
