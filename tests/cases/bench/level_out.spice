* Output stand-in whose nets sit at set levels

* Set NODE at level6, on CLK when ride is 1
.subckt pump_out PREV NODE CLK VPP VSS
Bnode NODE VSS V = {level6} + {ride}*v(CLK)

* Hold GA and Y over NODE, and X over PREV
* The boost capacitors CX (X to PREV) and CY (Y to NODE) then see cx and cy.
Bga GA VSS V = v(NODE) + {ga_above}
Bx X VSS V = v(PREV) + {cx}
By Y VSS V = v(NODE) + {cy}

* Step VPP from vpp_early to vpp_late over 1 T at band_at periods
Vout VPP VSS PWL(0 {vpp_early} {band_at/fclk} {vpp_early} {(band_at + 1)/fclk} {vpp_late})

* Hold the wells apart
* NW sits 1 V over PW and over VPP, above the bench's vdd/2 well check.
Vpw PW VSS 0
Bnw NW VSS V = max(v(VPP), 0) + 1
.ends
