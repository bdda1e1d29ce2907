* Output stand-in with a known output

* Step NODE above PREV
.subckt pump_out PREV NODE CLK VPP VSS
Vnode NODE PREV {step}

* Drive VPP
* It sits at 4 V until 1399 T and at 5 V from 1400 T, with a 0.2 V rise at 1450 T, a 30 mV rise
* at 1494 T and a 10 mV dip at 1497 T. Each is a triangle, 2 T wide at 1450 T and 1 T wide later.
Vout VPP dip PWL(0 4 {1399/fclk} 4 {1400/fclk} 5 {1449/fclk} 5 {1450/fclk} 5.2 {1451/fclk} 5
+ {1493.5/fclk} 5 {1494/fclk} 5.03 {1494.5/fclk} 5 {1496.5/fclk} 5 {1497/fclk} 4.99 {1497.5/fclk} 5 {1500/fclk} 5)

* Pull VPP down by dip_a at dip_at and by dip_d just outside both windows
* Each dip is a triangle 1 T wide. The two outside peak at 252.5 T and 1399.5 T.
Vdip_a dip dip_outside PWL(0 0 {(dip_at - 0.5)/fclk} 0 {dip_at/fclk} {-dip_a} {(dip_at + 0.5)/fclk} 0)
Vdip_d dip_outside VSS PWL(0 0 {252/fclk} 0 {252.5/fclk} {-dip_d} {253/fclk} 0 {1399/fclk} 0 {1399.5/fclk} {-dip_d} {1400/fclk} 0)
.ends
