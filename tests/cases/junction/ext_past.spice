* pump_stage, extracted, with MS's ad 0.0030 um2 and pd 0.025 um past the hand values
.subckt pump_stage PREV NODE NEXT CLK VSS
X6 PREV__label1xt2 gate__label0xt2 NODE__label2xt0 pw__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=1.17895 pd=8.715 as=1.1774 ps=8.7 w=4.06 l=0.5
.ends
