pump_stage
==========

``pump_stage`` is one Wu-Chang charge-transfer stage of vpp_pump (*Charge Pump for Embedded
Nonvolatile Memory (eNVM) in 0.13 um CMOS Technology*, section 2, figure 5). A MIM capacitor
pumps NODE from its clock phase CLK. The transfer switch MS (``nfet_g5v0d10v5``) passes charge
from PREV to NODE. It sits in a deep n-well with its p-well tied to PREV, so its source-body bias
never exceeds its own forward drop. The auxiliary pair MN and MP ties MS's gate (the internal
net GATE) to PREV while MS is off and to NEXT while it conducts. The native diode MD
(``nfet_05v0_nvt``) sets NODE's level at start-up. The reasons for each choice are given beside
it in ``design/vpp_pump.tcl``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - PREV
     - in
     - previous pumping node (VDD at the first stage), MS's source side and its p-well
   * - NODE
     - in/out
     - this stage's pumping node, the MIM's top plate
   * - NEXT
     - in
     - next pumping node, which drives MS's gate through MP and biases the deep n-well
   * - CLK
     - in
     - clock phase on the MIM's bottom plate
   * - VSS
     - ground
     - substrate and the edge tap ring

Sizes
-----

``make size`` writes the sizes into ``design/vpp_pump.params`` and the schematic (see
``doc/sizing.rst`` for the rules behind them).

.. list-table::
   :header-rows: 1

   * - device
     - size
   * - C
     - 30 x 30 um MIM (1.82 pF at tt)
   * - MS
     - W 4.055 um, L 0.5 um
   * - MN
     - W 8.110 um, L 0.5 um
   * - MP
     - W 2.030 um, L 0.5 um
   * - MD
     - W 4.055 um, L 1.0 um

Layout
------

``layout/pump_stage.tcl`` draws the stage in Magic from the parameter file, with every device
under the capacitor. You build it with ``make layout``. The figures below come from
``signoff run signoff/vpp_pump.toml`` in ``make test`` at commit 3d49805 (a clean clone, under
``.ci/run``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - width
     - 31.860 um
   * - height
     - 31.965 um
   * - area
     - 1018.4 um2
   * - DRC (KLayout deck and Magic full rules), LVS, extraction
     - pass

Note that the extracted drop of a switch whose source and drain columns hold an even number of
contacts is higher than its width suggests. Magic's resistance extraction ties each terminal to
its contact column at the middle of the gate's edge, where an even column has no cut, and adds
about 65 Ohm of diffusion on each side. MS at 4.055 um has 12 contacts a column and drops
94.4 mV at ss_120, while the hand-sized MS at 4.000 um (11 contacts, commit e30d32c) dropped
81.1 mV. The drawing keeps
every contact that the kit's generator gives, and the sign-off figure is the one in the table
below.

Stage bench
-----------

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
