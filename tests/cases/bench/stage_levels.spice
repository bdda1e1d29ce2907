* Stage stand-in with known levels

* Set the drop PREV - NODE
* It dips to 50 mV at the end of each transfer (0.46 T) and sits at 400 mV otherwise, on a ramp
* of 5 mV a period.
.subckt pump_stage PREV NODE NEXT CLK VSS
Vdip VSS dip PWL(0 0.4 {0.44/fclk} 0.4 {0.46/fclk} 0.05 {0.48/fclk} 0.4 {1/fclk} 0.4) r=0
Vramp dip ramp PWL(0 0 {20/fclk} 0.1)
Enode NODE ramp PREV VSS 1

* Set GATE - PREV
* It peaks at 2 V at the end of each transfer and dips to -0.25 V where CLK starts to fall
* (0.96 T), and sits at 1 V otherwise.
Vgate GATE PREV PWL(0 1 {0.44/fclk} 1 {0.46/fclk} 2 {0.48/fclk} 1 {0.94/fclk} 1 {0.96/fclk} -0.25 {0.98/fclk} 1 {1/fclk} 1) r=0

* Hold the wells at VSS
* The bench's well diodes then carry no current into PREV or NEXT.
Rpw PW VSS 1k
* Hold NW 2 V above PW, as in a working stage, so that the bench reads the wells as its own
Vnw NW VSS 2
.ends
