* Chain stand-ins with a known output

* Step each node 1 V above the one before
.subckt pump_stage PREV NODE NEXT CLK VSS
Vnode NODE PREV 1
Rgate GATE NODE 1k
.ends

* Drive VPP
* It sits at 4 V until 599 T and at 5 V from 600 T, with a 0.2 V rise at 650 T, a 30 mV rise at
* 694 T and a 10 mV dip at 697 T. Each is a triangle, 2 T wide at 650 T and 1 T wide later.
.subckt pump_out PREV NODE CLK VPP VSS
Vnode NODE PREV 1
Vout VPP VSS PWL(0 0 {100/fclk} 4 {599/fclk} 4 {600/fclk} 5 {649/fclk} 5 {650/fclk} 5.2 {651/fclk} 5
+ {693.5/fclk} 5 {694/fclk} 5.03 {694.5/fclk} 5 {696.5/fclk} 5 {697/fclk} 4.99 {697.5/fclk} 5 {700/fclk} 5)
.ends
