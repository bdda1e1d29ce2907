Floorplan
=========

vpp_pump is laid out whole in a box of 295 x 148 um. The high-voltage section (pump_core with
its five stages, the output stage and the output capacitor C_out, the divider's R1, every 5 V
device and every node above 1.2 V) fills the block inside a guard ring of substrate tap. The
1.2 V logic, clkgen and the comparator, sits outside the ring in a 30 um column at the left
edge. The stages face one channel that holds both clock phases: x1 to x4 upside down above it,
left to right, and x5 and the output stage x6 sideways below it, right to left. C_out fills the
rest of the lower row and two rows under it, and the divider lies under C_out.

Boxes
-----

Boxes are given in um in the block's frame, with the origin at its lower left corner. The
stages' and x6's boxes are what ``layout/pump_core.tcl`` places. A stage's box is the drawn
extent that the generator reads from ``build/layout/pump_stage.gds``, which is 0.07 um shorter
than the 63.720 x 31.965 um that ``layout/pump_stage.tcl`` prints, because the bottom strip of
that outline is empty. x6 is pump_out's reserve of 100 x 34 um, and the C_out rows below it
assume that pump_out's met3 and MIMs may reach its edges.

.. list-table::
   :header-rows: 1

   * - box
     - x0
     - y0
     - x1
     - y1
   * - pump_core with 20 units of C_out
     - 2.000
     - 12.295
     - 292.125
     - 146.000
   * - x1, pump_stage upside down
     - 33.100
     - 114.105
     - 96.820
     - 146.000
   * - x2, pump_stage upside down
     - 97.960
     - 114.105
     - 161.680
     - 146.000
   * - x3, pump_stage upside down
     - 162.820
     - 114.105
     - 226.540
     - 146.000
   * - x4, pump_stage upside down
     - 227.680
     - 114.105
     - 291.400
     - 146.000
   * - clock channel, PHI1 and PHI2 in met4
     - 32.500
     - 109.325
     - 261.700
     - 114.105
   * - x5, pump_stage sideways
     - 227.680
     - 77.430
     - 291.400
     - 109.325
   * - x6, pump_out sideways (reserve)
     - 126.540
     - 75.325
     - 226.540
     - 109.325
   * - links of n4 and n5
     - 291.400
     - 79.155
     - 292.125
     - 144.275
   * - C_out beside x6, 3 units
     - 32.840
     - 75.275
     - 124.920
     - 105.675
   * - C_out middle row, 8 units
     - 32.840
     - 43.785
     - 279.120
     - 74.185
   * - C_out bottom row, 9 units
     - 2.000
     - 12.295
     - 279.120
     - 42.695
   * - divider, under the bottom row
     - 2.000
     - 2.000
     - 92.000
     - 44.500
   * - comparator
     - 0.000
     - 47.500
     - 30.000
     - 72.500
   * - clkgen, drivers on its right edge at y 109 to 114
     - 0.000
     - 74.500
     - 30.000
     - 144.500

pump_core's box takes in the corner of the logic column (x below 32.5 um, y above 45.0 um), where
it draws nothing. The divider holds 20 MOhm of xhigh_po at 0.35 um (about 3,500 um of poly at
2 kOhm/sq) under the bottom row of C_out, whose met3 plate on VDD lies between the resistors and
VPP. Its wiring stays below met3. Its speed-up MIMs and the contact that takes VPP down from
C_out's top plates sit in the strip between that row and the ring (y 2.0 to 10.9 um), which keeps
capm.11 (1.34 um) from the row's plates.

Placement
---------

The six pumping nodes get their clocks from two rails, 2.0 um of met4 each, about 230 um long.
Every stage's clock plate (met3) reaches the channel edge, and one met3 stub 1.6 um wide joins
it to its rail through a row of via3, so a stub to the far rail crosses the near one and is at
most 3.0 um long. PHI1 runs next to the upper row and feeds x1, x3 and x5; PHI2 runs next to
the lower row and feeds x2, x4 and x6. clkgen sits at the channel's left end, so its drivers
face the rails' ends across the ring.

The chain turns at the right end, where n4 and n5 run in met1 from x4 down to x5. The nodes
that swing highest (n4 to n6 and x6) therefore lie in the right half, away from the logic. Next
to the logic column are x1, the lowest node of the chain, and C_out, whose plates carry DC (VDD
in met3 below, VPP in met4 above).

x6 sits beside C_out, and a met4 strap about 2 um long joins its VPP to C_out's top plates. The
divider takes VPP from the same plates and gives FB to the comparator, which sits just across
the ring from the divider's left end.

Guard ring
----------

The ring is 1.0 um of MV p-tap on VSS, contacted along its length with met1 over it. It runs
0.5 um inside the block's edge and round the logic column, so its inner edge lies at x = 32.0 um
beside the column and at y = 45.5 um under it. The spacings below come from the kit's rules as
Magic's deck and ``libs.tech/klayout/drc/sky130A_mr.drc`` give them.

.. list-table::
   :header-rows: 1

   * - space
     - figure
     - rules
   * - ring to the high-voltage boxes
     - 0.5 um
     - diff/tap.20, 0.76 um from MV diffusion in an n-well to a p-tap, so a cell inside keeps
       such diffusion 0.26 um inside its box (pump_stage's n-wells are 2.9 um in); diff/tap.11,
       0.13 um from a p-tap to an n-well
   * - ring to the logic boxes
     - 1.0 um
     - Magic's GDS output grows HVI 0.185 um round the tap, and hvi.5 keeps HVI 0.7 um from an
       LV n-well (0.885 um in all); MV diffusion to LV n-well 0.825 um (hvi.5 with nsd/psd.5);
       LV to MV diffusion 0.36 um (diff/tap.22 and 23); HV n-well to LV n-well 2.0 um (nwell.8)
       holds, since the high-voltage and logic boxes are 2.5 um apart
   * - ring to the block's edge
     - 0.5 um
     - the ring's HVI ends 0.315 um inside the edge, so a neighbouring block keeps its HVI or LV
       n-well 0.385 um outside (hvi.2a and hvi.5, 0.7 um)

Output capacitor
----------------

C_out is drawn as units of ``cout_w`` x ``cout_l`` (30 x 30 um) of cap_mim_m3_1, each unit a
MIM with its own contact, never one device with a multiplier. The units of a row stand 0.84 um
apart (capm.2a) on one met3 plate. Rows stand 1.49 um apart, because KLayout's capm.2b asks
1.2 um between bottom plates taken 0.14 um round the MIMs and measures the corners where one row
ends short of the next. The rows' met3 and met4 are joined where they overlap. The bottom plates
are on VDD (``cout_plate`` in ``design/vpp_pump.params``, vdd when it is absent and the only
value drawn) and reach x1's PREV through met2 left of x1. The top plates are VPP.

The block has room for 20 units: 3 beside x6, 8 in the middle row, whose first slot the
comparator takes, and 9 in the bottom row. The parameter file asks for 23 (``cout_units``). The
generator draws every unit that the file asks for, so that pump_core matches its schematic, and
puts the units that do not fit in a row below the block (y -19.195 to 11.205 um for 23). It
prints the count, for example ``pump_core: C_out 23 units, room for 20 in the block, 3 below
it``. Another row needs 31.49 um more height.

pump_out's layout
-----------------

The generator reads pump_out's box and ports from ``build/layout/pump_out.gds`` and places it
sideways with its top edge on the channel, beside x5 at the gap that their MIMs' insets ask
(1.14 um for edges like pump_stage's). In pump_out's own frame, its layout must give:

.. list-table::
   :header-rows: 1

   * - port
     - label
     - where
   * - PREV, NODE
     - met2
     - at the left edge, as pump_stage's PREV and NODE, at least 0.5 um apart in height, and PREV
       0.5 um or more from the height of x5's NEXT
   * - CLK
     - met3
     - on the clock plate, whose met3 reaches the top edge within 0.8 um either side of the
       label's x
   * - VPP
     - met4
     - at the right edge, within the height of C_out's top plates beside it
   * - VSS
     - met1
     - on an edge ring in met1 whose top bar runs through the middle of the top edge

The generator stops with a message if a label is missing or on another metal, or if the plate
or the ring does not reach the top edge. Its MIMs may come up to the top edge, because the
channel is sized from the MIM and met4 insets that the generator measures. x5's deep n-well is
48 um from x6's box and the upper row's are 24 um above it, so pump_out's deep n-well may lie
anywhere in its box (dnwell.3, 6.3 um).

Ports
-----

pump_core's ports are labelled on metal in its top cell, in this order.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - where
   * - VDD
     - met2
     - the track left of x1, in the channel
   * - PHI1
     - met4
     - the upper rail's left end, at x = 32.5 um
   * - PHI2
     - met4
     - the lower rail's left end, at x = 32.5 um
   * - VPP
     - met4
     - the strap from C_out's top plates to x6
   * - VSS
     - met1
     - the strap along the channel, at its left end

The internal nodes n1 to n6 are labelled too (n1 to n3 in the gaps of the upper row, n4 and n5 on
the links, n6 in the gap between x5 and x6), so testbenches probe them as ``xcore.n5``. The
stages' own nets keep their names under the instance (``x1.PW``).

Layout
------

``make layout`` draws pump_core with ``layout/pump_core.tcl`` through ``layout/run_magic.sh``
once ``layout/pump_out.tcl`` exists, after pump_stage and pump_out. The generator prints its
size, its box and each instance's box, the channel and each row of C_out.

It was checked in a scratch copy with a stand-in for pump_out of the reserved size (two MIM
units, no transistors) and a hand netlist, by ``signoff run`` with ``--only drc,lvs,pex`` and
``signoff extract``. DRC was clean in KLayout's deck and Magic's full rules, LVS matched
75 devices and 5 ports, and extraction gave 3856 fF of wiring. These checks are to be run again
on pump_out's layout and pump_core's schematic.
