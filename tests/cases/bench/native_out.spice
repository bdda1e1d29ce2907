* Output stand-in with set native levels

* Step NODE by out_step above PREV and hold VPP at vpp_level
.subckt pump_out PREV NODE CLK VPP VSS
Vnode NODE PREV {out_step}
Vout VPP VSS {vpp_level}
.ends
