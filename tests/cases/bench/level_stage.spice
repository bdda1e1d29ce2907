* Stage stand-in whose nodes sit at set levels

* Read both phases
* A stage has only its own phase as a port, and its PREV rides the other one, so both are taken
* from the bench's nets phi1 and phi2.
.global phi1 phi2

* Set NODE at its stage's level, on CLK when ride is 1
* Stage 1, found by PREV at vdd, sits at level1. Each later stage finds PREV's level by taking
* the other phase off PREV, and sits at the level after it (level2 after level1, and so on). The
* levels must lie 0.05 V or more apart and, when they ride, never between 0 and vdd, so that no
* PREV passes through vdd.
.subckt pump_stage PREV NODE NEXT CLK VSS
Bfirst first VSS V = u(0.001 - abs(v(PREV) - {vdd}))
Bbase base VSS V = v(PREV) - (1 - v(first))*{ride}*(v(phi1) + v(phi2) - v(CLK))
Blevel level VSS V = {level1}*v(first) + (1 - v(first))*({level2}*u(0.05 - abs(v(base) - {level1}))
+ + {level3}*u(0.05 - abs(v(base) - {level2})) + {level4}*u(0.05 - abs(v(base) - {level3}))
+ + ({level5} + {stress5}*v(stress))*u(0.05 - abs(v(base) - {level4})))
Bnode NODE VSS V = v(level) + {ride}*v(CLK)

* Raise stage 5's node by stress5 from stress_from to stress_to periods
* The stress ramps in and out over 1 T. Node 5 is no stage's PREV, so the stages still find
* their levels.
Vstress stress VSS PWL(0 0 {stress_from/fclk} 0 {(stress_from + 1)/fclk} 1 {stress_to/fclk} 1
+ {(stress_to + 1)/fclk} 0)

* Hold GATE gate_above over NODE and the wells apart
* NW sits 1 V over PW, above the bench's vdd/2 well check, and neither well junction conducts.
Bgate GATE VSS V = v(NODE) + {gate_above}
Vpw PW VSS 0
Vnw NW VSS 1
.ends
