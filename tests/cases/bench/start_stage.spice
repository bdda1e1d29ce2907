* Start-up stand-in with known junction peaks

* Step each node 1 V above the one before
* Stage k then has PREV at vdd + k - 1, NODE at vdd + k and NEXT at vdd + k + 1.
.subckt pump_stage PREV NODE NEXT CLK VSS
Vnode NODE PREV 1

* Pull GATE below NODE in two short pulses
* The early pulse (50 T) scales with k and the late one (120 T) with 6 - k, so the deck's
* start_early and start_late pick the worst stage at each end of the chain.
Vearly early VSS PWL(0 0 {49/fclk} 0 {50/fclk} {start_early} {51/fclk} 0)
Vlate late VSS PWL(0 0 {119/fclk} 0 {120/fclk} {start_late} {121/fclk} 0)
Bgate GATE NODE V = -v(early)*(v(PREV) - {vdd} + 1) - v(late)*({vdd} + 5 - v(PREV))
.ends
