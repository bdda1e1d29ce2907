* Stage stand-in with known junction peaks

* Set PREV - NODE and PREV - GATE
* The deck gives the levels. PREV - NODE peaks at 0.25 T and PREV - GATE peaks at 0.65 T and
* dips at 0.85 T, every period.
.subckt pump_stage PREV NODE NEXT CLK VSS
Vsource PREV NODE PWL(0 {drop_base} {0.2/fclk} {drop_base} {0.25/fclk} {drop_peak} {0.3/fclk} {drop_base} {1/fclk} {drop_base}) r=0
Vgate PREV GATE PWL(0 {gate_base} {0.6/fclk} {gate_base} {0.65/fclk} {gate_peak} {0.7/fclk} {gate_base}
+ {0.8/fclk} {gate_base} {0.85/fclk} {gate_trough} {0.9/fclk} {gate_base} {1/fclk} {gate_base}) r=0

* Set PW against PREV and NW against NEXT
* PW sits pw_below under PREV and rises by pw_kick at 0.45 T. NW sits nw_above over NEXT and
* rises by nw_kick at 0.15 T. Both kicks are triangles 0.1 T wide.
Vpw PW PREV PWL(0 {-pw_below} {0.4/fclk} {-pw_below} {0.45/fclk} {pw_kick - pw_below} {0.5/fclk} {-pw_below}
+ {1/fclk} {-pw_below}) r=0
Vnw NW NEXT PWL(0 {nw_above} {0.1/fclk} {nw_above} {0.15/fclk} {nw_above + nw_kick} {0.2/fclk} {nw_above}
+ {1/fclk} {nw_above}) r=0
.ends
