* Output stand-in whose node rides its phase

* Set NODE at level6 on CLK and hold VPP at 0 V
.subckt pump_out PREV NODE CLK VPP VSS
Bnode NODE VSS V = {level6} + v(CLK)
Vout VPP VSS 0
.ends
