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
     - 30 x 30 um each (1.82 pF at tt)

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

The figures below come from ``sh layout/run_magic.sh layout/pump_stage.tcl pump_stage`` and
``signoff run signoff/vpp_pump.toml --only drc,lvs`` in a working copy. Extraction (pex) and the
benches were not run on this layout.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - width
     - 63.720 um
   * - height
     - 31.965 um
   * - area
     - 2036.8 um2
   * - DRC (KLayout deck and Magic full rules), LVS (10 devices, 5 ports)
     - pass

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

The bench figures in this section and the next were taken on the previous stage, whose p-well was
tied to PREV and whose deep n-well was tied to NEXT, with one capacitor unit and MP 2.03 um wide.
They have not been run on the stage described above.

``benches/stage.spice`` runs the stage as the fifth of five, with ideal PREV and NEXT sources,
the clock at ``{fclk}`` and ``{vdd}`` swing, edges and non-overlap gaps of a fiftieth of the
period, and 45 uA drawn from NODE. The figures below are the extracted stage's, from the same
run (``build/signoff/vpp_pump/spec/stage/*/run.log``).

.. list-table::
   :header-rows: 1

   * - figure
     - row bound
     - tt_27
     - ss_120
     - ff_m40
   * - ``vms_drop_mv``, MS's forward drop at the end of the transfer (mV)
     - at most 189
     - 59.0
     - 94.4
     - 39.5
   * - ``vgs_on_v``, MS's gate drive at the end of the transfer (V)
     -
     - 2.46
     - 2.50
     - 2.44
   * - ``vgs_off_v``, MS's gate to PREV while off (V)
     -
     - -0.00012
     - -0.00014
     - -0.00012
   * - ``q_rev_fc``, charge back into PREV while MS should be off (fC)
     - at most 75 (stretch)
     - 140.3
     - 128.2
     - 149.3
   * - ``q_gap_fc``, the part of it in the non-overlap gaps (fC)
     -
     - 111.0
     - 94.8
     - 123.2
   * - ``q_gate_fc``, charge per cycle from NEXT into MS's gate (fC)
     -
     - 51.4
     - 53.8
     - 49.3
   * - ``body_fwd_mv``, worst forward bias of a body or well junction (mV)
     - at most 300 (stretch)
     - 297.0
     - 292.1
     - 319.9

The drop is met at every corner. The charge returned is not: in each non-overlap gap NODE sits
one VDD above PREV and one below NEXT, so MN and MP both conduct, and MS, whose gate still holds
the next node's level, conducts back into PREV until MN pulls its gate down. The same loss of
charge lets the p-well at PREV rise up to 320 mV above MS's source at the start of the next
transfer (ff_m40).

Start-up
--------

``benches/start.spice`` starts five extracted stages from enable, with a stand-in output stage,
and prints the worst forward bias of any junction through the first microsecond.

.. list-table::
   :header-rows: 1

   * - figure
     - row bound
     - tt_27
     - ss_120
     - ff_m40
   * - ``body_fwd_mv``, from enable (mV)
     - at most 300 (stretch)
     - 1527.8
     - 1520.2
     - 1514.7
   * - ``body_fwd_late_mv``, after the first microsecond (mV)
     -
     - 958.4
     - 814.0
     - 984.9
   * - ``vpp_end``, output after 1 us, 10 uA (V)
     -
     - 3.92
     - 4.04
     - 3.93

At enable a falling clock edge drives node 2, whose charge has just moved on to node 3, to about
-0.2 V. The first stage's p-well, at VDD, then sits about 1.4 V above its deep n-well, and node
2's native diode is forward-biased against the substrate. The limit is 300 mV because at 120 C
the kit's n+/p-well diode passes less than 1 % of the charge that the 10 uA load takes a cycle
there, and the whole of it near 0.55 V. The stage will be redesigned to meet it. The open rows
and their reasons are listed in ``signoff/pending``, and the case is J-01 in
``doc/design_review.rst``.
