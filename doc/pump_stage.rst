pump_stage
==========

``pump_stage`` is one Wu-Chang charge-transfer stage of vpp_pump (*Charge Pump for Embedded
Nonvolatile Memory (eNVM) in 0.13 um CMOS Technology*, section 2, figure 5). Two MIM capacitor
units pump NODE from its clock phase CLK. The transfer switch MS (``nfet_g5v0d10v5``) passes
charge from PREV to NODE. The auxiliary pair MN and MP ties MS's gate (the internal net GATE) to
PREV while MS is off and to NEXT while it conducts. The native diode MD (``nfet_05v0_nvt``) sets
NODE's level at start-up. The reasons for each choice are given beside it in
``design/vpp_pump.tcl``.

The wells are selected, not tied. MS and MN sit in a p-well inside a deep n-well, and the
cross-coupled pair MWA and MWB holds that p-well (net PW) at the lower of PREV and NODE. The deep
n-well, its n-well ring and MP's n-well are one net (NW), which the pair MWC and MWD holds at the
higher of NODE and NEXT. A well therefore follows whichever of its two nodes lies on the safe
side, and its junctions are forward-biased by no more than a selector's drop while the nodes
cross.

Internal nets
-------------

Testbenches attach junction diodes to these nets by name (``x1.PW``, ``x1.NW``), so they carry
the same labels in the schematic and the layout.

.. list-table::
   :header-rows: 1

   * - net
     - description
   * - GATE
     - MS's gate, driven by MN and MP
   * - PW
     - p-well of MS, MN, MWA and MWB, and its tap
   * - NW
     - deep n-well, n-well ring and MP's n-well, the body of MP, MWC and MWD

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - PREV
     - in
     - previous pumping node (VDD at the first stage), MS's source side
   * - NODE
     - in/out
     - this stage's pumping node, the MIM's top plate
   * - NEXT
     - in
     - next pumping node, which drives MS's gate through MP
   * - CLK
     - in
     - clock phase on the MIM's bottom plate
   * - VSS
     - ground
     - substrate and the edge tap ring

Devices
-------

``make size`` writes the sizes into ``design/vpp_pump.params`` and the schematic (see
``doc/sizing.rst`` for the rules behind them). The terminals are given in the order drain, gate,
source, body.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - terminals
     - size
   * - MS
     - ``nfet_g5v0d10v5``
     - PREV GATE NODE PW
     - W 4.055 um, L 0.5 um
   * - MN
     - ``nfet_g5v0d10v5``
     - GATE NODE PREV PW
     - W 8.110 um, L 0.5 um
   * - MP
     - ``pfet_g5v0d10v5``
     - GATE NODE NEXT NW
     - W 8.110 um, L 0.5 um
   * - MD
     - ``nfet_05v0_nvt``
     - PREV PREV NODE VSS
     - W 4.055 um, L 1.0 um
   * - MWA
     - ``nfet_g5v0d10v5``
     - PREV NODE PW PW
     - W 1.0 um, L 0.5 um
   * - MWB
     - ``nfet_g5v0d10v5``
     - NODE PREV PW PW
     - W 1.0 um, L 0.5 um
   * - MWC
     - ``pfet_g5v0d10v5``
     - NEXT NODE NW NW
     - W 1.0 um, L 0.5 um
   * - MWD
     - ``pfet_g5v0d10v5``
     - NODE NEXT NW NW
     - W 1.0 um, L 0.5 um
   * - C1, C2
     - ``cap_mim_m3_1``
     - NODE CLK
     - 26.395 x 26.395 um each (1.41 pF at tt)

Each MOS also carries its source and drain junctions (``ad``, ``as``, ``pd``, ``ps``), which the
schematic writer computes from W, the finger count and the kit's source and drain extent
``sd_extent_um`` of 0.29 um in ``tool/kits/sky130.tcl``. That extent is the diffusion that the
kit's Magic generator draws past each gate, and every region between two fingers is as wide.
With nf fingers of W/nf, the drain takes int((nf + 1)/2) regions and the source int((nf + 2)/2),
each W/nf x 0.29 um2 with a perimeter of 2 (W/nf + 0.29) um that includes the gate edge, as Magic
extracts it. MS (4.055 um, one finger) has ad = as = 1.17595 um2 and pd = ps = 8.69 um, and the
extracted netlist gives 1.1774 um2 and 8.7 um for the width rounded to 4.06 um. The layout
generator reads the same extent and stops if the drawn diffusion differs from it, or if MS has
an even number of fingers, which would put PREV on both outer regions.

The capacitor units are separate instances, never one instance with a multiplier. The sizing
tool chooses their number (``cap_units``) and prints which rule decided it. With today's tables
one unit would meet the reach target on prediction alone, and the design's ``cap_units_min`` of
2 sets the count. The schematic always holds C1 and C2, so the schematic writer
(``make schematics``) refuses a parameter file whose ``cap_units`` is not 2. The layout generator
draws one or two units, so it can follow once the schematic does.

Layout
------

``layout/pump_stage.tcl`` draws the stage in Magic from the parameter file. You build it with
``make layout``. The devices sit in one row under the first capacitor unit: MD in the substrate,
then the deep n-well block with MS, MWA, the PW tap, MWB and MN in its p-well, and MP, MWC and
MWD in the n-well band on its right. The second unit is placed to the right of the first, with
their bottom plates' met3 abutting, and NODE reaches each top plate through its own via stack
from the NODE bus. The PREV jumper from MS to MN runs in met2 over the selectors and the PW tap.
The PW label sits on the tap column and the NW label on the ring's right bar, both in met1.

The figures below come from ``.ci/run`` on a clean clone at commit 23c9d2a, the size from
``make layout`` with the committed ``design/vpp_pump.params`` (units of 26.395 um) and the checks
from ``signoff run signoff/vpp_pump.toml``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - width
     - 56.520 um
   * - height
     - 28.365 um
   * - area
     - 1603.2 um2
   * - DRC (KLayout deck and Magic full rules)
     - pass
   * - LVS (10 devices, 5 ports)
     - pass
   * - extracted wiring
     - 231.2 fF, 167 resistors

Beside the GDS the generator writes ``build/layout/pump_stage.wells.spice``, one ``.param`` line
with the wells' areas (m2) and perimeters (m) for the benches' junction diodes. PW is the
p-well inside the deep n-well, DNW the deep n-well with its n-well ring against the substrate.
The generator measures both rectangles in Magic after drawing and stops if the n-well does not
surround the p-well as planned.

.. list-table::
   :header-rows: 1

   * - well
     - drawn
     - area
     - perimeter
   * - PW
     - 6.750 x 8.790 um
     - 59.33 um2
     - 31.08 um
   * - DNW
     - 13.540 x 11.650 um
     - 157.74 um2
     - 50.38 um

Note that the extracted drop of a switch whose source and drain columns hold an even number of
contacts is higher than its width suggests. Magic's resistance extraction ties each terminal to
its contact column at the middle of the gate's edge, where an even column has no cut, and adds
about 65 Ohm of diffusion on each side. MS at 4.055 um has 12 contacts a column and drops
94.4 mV at ss_120, while the hand-sized MS at 4.000 um (11 contacts, commit e30d32c) dropped
81.1 mV. The drawing keeps every contact that the kit's generator gives, and the sign-off figure
is the one in the table below.

Stage bench
-----------

``benches/stage.spice`` runs the stage as the fifth of five, with ideal PREV and NEXT sources,
the clock at ``{fclk}`` and ``{vdd}`` swing, edges and non-overlap gaps of a fiftieth of the
period, the well junctions as diodes of the layout's well areas, and 45 uA drawn from NODE. The
figures below are the extracted stage's with units of 26.395 um, from ``signoff run`` in
``.ci/run`` on a clean clone at commit 23c9d2a (``build/signoff/vpp_pump/spec/stage/*/run.log``).

.. list-table::
   :header-rows: 1

   * - figure
     - row bound
     - tt_27
     - ss_120
     - ff_m40
   * - ``vms_drop_mv``, MS's forward drop at the end of the transfer (mV)
     - at most 189
     - 78.0
     - 119.9
     - 52.4
   * - ``vgs_on_v``, MS's gate drive at the end of the transfer (V)
     -
     - 2.48
     - 2.52
     - 2.45
   * - ``q_rev_fc``, charge back into PREV while MS should be off (fC)
     - at most 75 (stretch)
     - 152.6
     - 159.0
     - 137.6
   * - ``q_gap_fc``, the part of it in the non-overlap gaps (fC)
     -
     - 117.0
     - 108.5
     - 116.3
   * - ``q_gate_fc``, charge per cycle from NEXT into MS's gate (fC)
     -
     - 66.2
     - 71.2
     - 64.9
   * - ``body_fwd_mv``, worst forward bias of a body or well junction (mV)
     - at most 300 (stretch)
     - 364.9
     - 369.0
     - 387.1

The drop is met at every corner. It is higher than the first stage's (94.4 mV at ss_120),
because MS's p-well now sits at the lower of PREV and NODE instead of PREV, so MS no longer has
forward body bias during the transfer. The charge returned is not met: in each non-overlap gap
MS, whose gate still holds the next node's level, conducts back into PREV until MN pulls its
gate down. The junction figure is set by the selected wells, which float while their two
terminals sit within a threshold of each other (``doc/stage_study.rst``).

In pump_core
------------

pump_core chains five stages (x1 to x5) and the output stage x6 (``doc/floorplan.rst``). The open
and start benches (``benches/open.spice`` and ``benches/start.spice``) run the extracted
pump_core, loop open, with ideal clocks from enable, the clock swing ramped over 200 periods, the
10 uA load from 1 us, and the well junctions as diodes of the areas in both wells files. The open
bench runs 1500 periods and judges the output, the junctions in steady state and the device
ratings. Its figures are given in ``doc/pump_out.rst``, because the output stage sets them. The
start bench runs to 50 periods after the ramp and prints the worst forward bias of each kind of
junction over all six cells from enable. The figures below are from ``signoff run`` in
``.ci/run`` on a clean clone at commit 23c9d2a (``build/signoff/vpp_pump/spec/start/*/run.log``).

.. list-table::
   :header-rows: 1

   * - figure
     - row bound
     - tt_27
     - ss_120
     - ff_m40
   * - ``start_fwd_pw_mv``, n+ against its p-well (mV)
     -
     - 561.9
     - 333.0
     - 668.3
   * - ``start_fwd_nw_mv``, p+ against its n-well (mV)
     -
     - 731.7
     - 601.9
     - 805.8
   * - ``start_fwd_dnw_mv``, a p-well against its deep n-well (mV)
     -
     - 206.4
     - 178.8
     - 255.5
   * - ``start_fwd_sub_mv``, the substrate against a deep n-well (mV)
     -
     - -960.9
     - -523.7
     - -576.1
   * - ``start_fwd_native_mv``, the substrate against a native's n+ (mV)
     -
     - -637.7
     - -535.0
     - -435.9
   * - ``start_fwd_mv``, the worst of them (mV)
     - at most 300 (``start_body_fwd``, stretch)
     - 731.7
     - 601.9
     - 805.8
   * - ``vout_start``, VPP at the last point (V)
     -
     - 1.755
     - 1.400
     - 1.593

The n-well junctions are the worst at every corner. The row stands as ``unmet:start_body_fwd`` in
``signoff/pending``, and the cases are J-01, S-01 to S-05 and RV-04 in ``doc/design_review.rst``.
