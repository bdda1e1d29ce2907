* Stage stand-in with known junction peaks

* Set PREV - NODE and PREV - GATE
* The deck gives the levels. PREV - NODE peaks at 0.25 T and PREV - GATE peaks at 0.65 T and
* dips at 0.85 T, every period.
.subckt pump_stage PREV NODE NEXT CLK VSS
Vsource PREV NODE PWL(0 {drop_base} {0.2/fclk} {drop_base} {0.25/fclk} {drop_peak} {0.3/fclk} {drop_base} {1/fclk} {drop_base}) r=0
Vgate PREV GATE PWL(0 {gate_base} {0.6/fclk} {gate_base} {0.65/fclk} {gate_peak} {0.7/fclk} {gate_base}
+ {0.8/fclk} {gate_base} {0.85/fclk} {gate_trough} {0.9/fclk} {gate_base} {1/fclk} {gate_base}) r=0
.ends
