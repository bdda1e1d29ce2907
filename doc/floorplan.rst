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

Boxes are given in um in the block's frame, with the origin at its lower left corner. They are
what ``layout/pump_core.tcl`` prints when you run ``make layout`` with the committed
``design/vpp_pump.params`` (stage units of 26.395 um, 23 units of C_out). A stage's box is the
drawn extent that the generator reads from ``build/layout/pump_stage.gds``, which is 0.07 um
shorter than the 56.520 x 28.365 um that ``layout/pump_stage.tcl`` prints, because the bottom
strip of that outline is empty. The same holds for x6 (70.060 x 28.365 um printed).

.. list-table::
   :header-rows: 1

   * - box
     - x0
     - y0
     - x1
     - y1
   * - pump_core with all 23 units of C_out
     - 2.000
     - -19.250
     - 292.995
     - 138.695
   * - x1, pump_stage upside down
     - 33.100
     - 110.400
     - 89.620
     - 138.695
   * - x2, pump_stage upside down
     - 90.760
     - 110.400
     - 147.280
     - 138.695
   * - x3, pump_stage upside down
     - 148.420
     - 110.400
     - 204.940
     - 138.695
   * - x4, pump_stage upside down
     - 206.080
     - 110.400
     - 262.600
     - 138.695
   * - clock channel, PHI1 and PHI2 in met4
     - 32.500
     - 105.620
     - 266.170
     - 110.400
   * - x5, pump_stage sideways
     - 235.750
     - 77.325
     - 292.270
     - 105.620
   * - x6, pump_out sideways
     - 164.550
     - 77.325
     - 234.610
     - 105.620
   * - links of n4 and n5
     - 292.270
     - 79.050
     - 292.995
     - 136.970
   * - C_out beside x6, 4 units
     - 32.840
     - 75.220
     - 155.760
     - 105.620
   * - C_out middle row, 8 units
     - 32.840
     - 43.730
     - 279.120
     - 74.130
   * - C_out bottom row, 9 units
     - 2.000
     - 12.240
     - 279.120
     - 42.640
   * - C_out below the block, 2 units
     - 2.000
     - -19.250
     - 63.240
     - 11.150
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
   * - clkgen, drivers on its right edge at y 105.6 to 110.4
     - 0.000
     - 74.500
     - 30.000
     - 144.500

pump_core's box takes in the corner of the logic column (x below 32.5 um, y above 45.0 um), where
it draws nothing. The stage rows stand on the row of C_out beside x6, so 7.3 um above x1 to x4
are left empty. The divider holds 20 MOhm of xhigh_po at 0.35 um (about 3,500 um of poly at
2 kOhm/sq) under the bottom row of C_out, whose met3 plate on VDD lies between the resistors and
VPP. Its wiring stays below met3. Its speed-up MIMs and the contact that takes VPP down from
C_out's top plates sit in the strip between that row and the ring (y 2.0 to 10.9 um), which keeps
capm.11 (1.34 um) from the row's plates.

Placement
---------

The six pumping nodes get their clocks from two rails, 2.0 um of met4 each, 201 um (PHI2) and 234 um (PHI1) long.
Every stage's clock plate (met3) reaches the channel edge, and one met3 stub 1.6 um wide joins
it to its rail through a row of via3, so a stub to the far rail crosses the near one and is at
most 3.0 um long. PHI1 runs next to the upper row and feeds x1, x3 and x5. PHI2 runs next to
the lower row and feeds x2, x4 and x6. clkgen sits at the channel's left end, so its drivers
face the rails' ends across the ring.

x5 and x6 stand at the block's right end, past the end of x4, and the chain turns there: n4 and
n5 run in met1 down the right of x5, with met2 from x4's and x5's edges. The nodes that swing
highest (n4 to n6 and x6) therefore lie in the right half, away from the logic. Next to the logic
column are x1, the lowest node of the chain, and C_out, whose plates carry DC (VDD in met3 below,
VPP in met4 above).

x6 sits beside C_out, and a met4 strap about 9 um long joins its VPP tab to the top plates of the row
beside it. The divider takes VPP from the same plates and gives FB to the comparator, which sits
just across the ring from the divider's left end.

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
are on VDD (``cout_plate`` in ``design/vpp_pump.params``, the only value drawn) and reach x1's PREV
through met2 left of x1. The top plates are VPP.

The generator stacks the rows from the divider's strip: the bottom row's MIMs start at
y = 12.44 um, capm.11 above the strip, and the rows follow at a pitch of 31.49 um. The lower stage
row stands beside the highest row under which x5 and x6 still clear the row below, with that
row's plate inside the band of x5 and x6.

The block has room for 21 units: 4 beside x6, 8 in the middle row, whose first slot the
comparator takes, and 9 in the bottom row. The parameter file asks for 23 (``cout_units``). The
generator draws every unit that the file asks for, so that pump_core matches its schematic, and
puts the units that do not fit in a row below the block (y -19.05 to 10.95 um for the MIMs, over
the divider's strip). It
prints the count, ``pump_core: C_out 23 units, room for 21 in the block, 2 below it``.

The last two units do not fit for these reasons.

* Between the logic column's ring band (x = 32.5 um) and the edge band (x = 293.0 um) there are
  260.5 um, which hold 8 units at the pitch of 30.84 um. Under y = 45 um the column adds one unit.
* Three rows fit under the channel: their MIMs span y 12.44 to 105.42 um. A fourth would lift
  the stage rows by 31.49 um, and 7.3 um are left above them.
* x5 and x6 take 127.72 um of the lower row with their gap, their links 0.725 um and the
  clearance to x6 1.14 um. The row beside them keeps x = 32.5 to 163.41 um, where 4 units take
  122.92 um of plate and 5 would take 153.76 um.
* x1 to x4 take 229.50 um of the upper row from x = 33.10 um. Right of x4 a unit needs 1.14 um
  (capm.11 from x4's met3) and 30.4 um of plate, which ends at x = 294.14 um, 1.14 um inside the
  edge band. A plate allowed that far over the guard ring (metal only) would hold a 22nd unit
  above the channel's end.

pump_out's layout
-----------------

The generator reads pump_out's box and ports from ``build/layout/pump_out.gds`` and places it
sideways with its top edge on the channel, beside x5 at the gap that their MIMs' insets ask
(1.14 um). In pump_out's own frame, its layout must give:

.. list-table::
   :header-rows: 1

   * - port
     - label
     - where
   * - PREV, NODE
     - met2
     - tracks that reach the left edge, as pump_stage's PREV and NODE, at least 0.5 um apart in
       height, and PREV 0.5 um or more from the height of x5's NEXT
   * - CLK
     - met3
     - on the clock plate, whose met3 reaches the top edge within 0.8 um either side of the
       label's x
   * - VPP
     - met4
     - at the right edge, within the height of the top plates of C_out beside it
   * - VSS
     - met1
     - on an edge ring in met1 whose top bar runs through the middle of the top edge

``layout/pump_out.tcl`` gives NODE at y = 1.975 um and PREV at 2.475 um, x5's NEXT is at 6.700 um,
and VPP's tab lies 1.64 to 2.64 um under the top edge, y 102.98 to 103.98 um in the block. The
generator stops with a message if a label is missing or on another metal, if the plate or the
ring does not reach the top edge, or if VPP does not face the top plates. Its MIMs may come up
to the top edge, because the channel is sized from the MIM and met4 insets that the generator
measures.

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
stages' own nets keep their names under the instance (``x1.PW``). In the flat netlist that
``signoff extract`` writes they are ``x1_pw`` and so on, and signoff maps a bench's
``xcore.x1.pw`` to ``xcore.x1_pw``.

Layout
------

``make layout`` draws pump_core with ``layout/pump_core.tcl`` through ``layout/run_magic.sh``
after pump_stage and pump_out. The generator prints its size, its box and each instance's box,
the channel and each row of C_out.

On the committed sizes ``signoff run signoff/vpp_pump.toml --only drc,lvs,pex`` passes for
pump_core against ``build/netlist/pump_core.spice``, the netlist of ``xschem/pump_core.sch``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC (KLayout deck and Magic full rules)
     - pass
   * - LVS (89 devices, 5 ports)
     - pass
   * - extracted wiring
     - 3752 fF, 1191 resistors
   * - area (with the 2 units below the block)
     - 45973 um2

The planted fault ``open_clock_line`` (``tests/faults/open_clock_line.patch``) leaves out x3's
clock stub, and LVS fails on it.
