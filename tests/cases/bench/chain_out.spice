* Output stand-in with a known output

* Step NODE above PREV
.subckt pump_out PREV NODE CLK VPP VSS
Vnode NODE PREV {step}

* Drive VPP
* It sits at 4 V until 599 T and at 5 V from 600 T, with a 0.2 V rise at 650 T, a 30 mV rise at
* 694 T and a 10 mV dip at 697 T. Each is a triangle, 2 T wide at 650 T and 1 T wide later.
Vout VPP dip PWL(0 4 {599/fclk} 4 {600/fclk} 5 {649/fclk} 5 {650/fclk} 5.2 {651/fclk} 5
+ {693.5/fclk} 5 {694/fclk} 5.03 {694.5/fclk} 5 {696.5/fclk} 5 {697/fclk} 4.99 {697.5/fclk} 5 {700/fclk} 5)

* Pull VPP down by dip_a at dip_at and by dip_d just outside both windows
* Each dip is a triangle 1 T wide. The two outside peak at 252.5 T and 599.5 T.
Vdip_a dip dip_outside PWL(0 0 {(dip_at - 0.5)/fclk} 0 {dip_at/fclk} {-dip_a} {(dip_at + 0.5)/fclk} 0)
Vdip_d dip_outside VSS PWL(0 0 {252/fclk} 0 {252.5/fclk} {-dip_d} {253/fclk} 0 {599/fclk} 0 {599.5/fclk} {-dip_d} {600/fclk} 0)
.ends
