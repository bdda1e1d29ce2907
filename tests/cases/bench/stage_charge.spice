* Stage stand-in with known charges

* Draw and return a current pulse in each phase of the cycle
* Every pulse has 0.002 T edges and a 0.008 T top inside a 0.02 T window, or a 0.398 T top
* inside a flat phase, so it carries its current for 0.01 T (100 ps) or 0.4 T (4 ns) at 100 MHz.
.subckt pump_stage PREV NODE NEXT CLK VSS
Iprev_rise PREV VSS PULSE(0 0.4m {0.004/fclk} {0.002/fclk} {0.002/fclk} {0.008/fclk} {1/fclk})
Itransfer PREV VSS PULSE(0 200u {0.04/fclk} {0.002/fclk} {0.002/fclk} {0.398/fclk} {1/fclk})
Iprev_fall VSS PREV PULSE(0 0.7m {0.464/fclk} {0.002/fclk} {0.002/fclk} {0.008/fclk} {1/fclk})
Igap1 VSS PREV PULSE(0 1m {0.484/fclk} {0.002/fclk} {0.002/fclk} {0.008/fclk} {1/fclk})
Iclk_rise VSS PREV PULSE(0 0.2m {0.504/fclk} {0.002/fclk} {0.002/fclk} {0.008/fclk} {1/fclk})
Ioff VSS PREV PULSE(0 10u {0.54/fclk} {0.002/fclk} {0.002/fclk} {0.398/fclk} {1/fclk})
Iclk_fall VSS PREV PULSE(0 0.5m {0.964/fclk} {0.002/fclk} {0.002/fclk} {0.008/fclk} {1/fclk})
Igap2 VSS PREV PULSE(0 0.3m {0.984/fclk} {0.002/fclk} {0.002/fclk} {0.008/fclk} {1/fclk})

* Draw the gate charge from NEXT
Inext_on NEXT VSS PULSE(0 25u {0.04/fclk} {0.002/fclk} {0.002/fclk} {0.398/fclk} {1/fclk})
Inext_off NEXT VSS PULSE(0 5u {0.54/fclk} {0.002/fclk} {0.002/fclk} {0.398/fclk} {1/fclk})

* Hold NODE and GATE
Rnode NODE VSS 1k
Rgate GATE VSS 1k

* Hold the wells at VSS
* The bench's well diodes then carry no current into PREV or NEXT.
Rpw PW VSS 1k
* Hold NW 2 V above PW, as in a working stage, so that the bench reads the wells as its own
Vnw NW VSS 2
.ends
