pump_out
========

``pump_out`` is the output stage of vpp_pump. It is the sixth pumping node, with the same
Wu-Chang transfer switch as ``pump_stage`` from PREV to NODE, and it hands NODE's charge to VPP
through the PMOS MO. The gate GA of MS and MO is pulled to PREV by MN while NODE is high, which
turns MO on, and to X by MP while NODE is low, which turns MO off and MS on. The cross-coupled
pair MXA and MXB charges X and Y from VPP, and the boost capacitors CX (from PREV) and CY (from
NODE) lift them above it. The diodes MD (PREV to NODE) and MDO (NODE to VPP) set the nodes at
start-up.

The wells are selected as in ``pump_stage``. MS, MN, MD, MDO, MWA and MWB sit in the p-well PW,
which MWA and MWB hold at the lower of PREV and NODE. MXA and MXB sit in a second p-well, PWX,
whose tap is VPP. Both p-wells are holes in one deep n-well, whose ring and n-well band are the
net NW, held at the higher of X and Y by MWC and MWD. MP, MO, MWC and MWD sit in that band.

Ports and internal nets
-----------------------

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - PREV
     - fifth pumping node, MS's drain
   * - NODE
     - this stage's pumping node, the top plate of C1 and C2
   * - CLK
     - clock phase on the bottom plates of C1 and C2
   * - VPP
     - output, MO's source
   * - VSS
     - substrate and the edge tap ring

Testbenches reach the internal nets by name (``x6.pw``), so they are labelled in the layout.

.. list-table::
   :header-rows: 1

   * - net
     - description
   * - GA
     - gate of MS and MO, driven by MN and MP
   * - X, Y
     - the boost pair's nodes, top plates of CX and CY
   * - PW
     - p-well of MS, MN, MD, MDO, MWA and MWB, and its tap
   * - NW
     - deep n-well, n-well ring and band, the body of MP, MO, MWC and MWD

Devices
-------

Every size comes from the ``pump_out`` entry of ``design/vpp_pump.params``. The terminals are
given in the order drain, gate, source, body.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - terminals
     - size (parameters)
   * - MS
     - ``nfet_g5v0d10v5``
     - PREV GA NODE PW
     - ``ms_w``, ``ms_l``
   * - MN
     - ``nfet_g5v0d10v5``
     - GA NODE PREV PW
     - ``mn_w``, ``mn_l``
   * - MP
     - ``pfet_g5v0d10v5``
     - GA NODE X NW
     - ``mp_w``, ``mp_l``
   * - MD, MDO
     - ``nfet_g5v0d10v5``
     - PREV PREV NODE PW, NODE NODE VPP PW
     - ``md_w``, ``md_l``
   * - MWA, MWB
     - ``nfet_g5v0d10v5``
     - PREV NODE PW PW, NODE PREV PW PW
     - ``sel_w``, ``sel_l``
   * - MO
     - ``pfet_g5v0d10v5``
     - NODE GA VPP NW
     - ``mo_w``, ``mo_l``, ``mo_nf``
   * - MXA, MXB
     - ``nfet_g5v0d10v5``
     - VPP Y X VPP, VPP X Y VPP
     - ``mx_w``, ``mx_l``
   * - MWC, MWD
     - ``pfet_g5v0d10v5``
     - X Y NW NW, Y X NW NW
     - ``sel_w``, ``sel_l``
   * - C1, C2
     - ``cap_mim_m3_1``
     - NODE CLK
     - ``cap_w`` x ``cap_l``, ``cap_units`` of them
   * - CX, CY
     - ``cap_mim_m3_1``
     - X PREV, Y NODE
     - ``boost_w`` x ``boost_l``

MO is drawn in the ``mo_nf`` fingers of the parameter file, each ``mo_w`` / ``mo_nf`` wide, which
must stay on the 5 nm grid and within 10 um. Every other device is one finger, as the schematic
draws it, and the generator stops on one wider than 10 um. MO's columns alternate from the left
between VPP (source) and NODE (drain), which gives the drain the int((nf + 1)/2) regions that the
schematic writer counts. With ``mo_nf`` = 2 that is two fingers of 6.36 um with NODE in the
middle. As in ``pump_stage``, the generator stops if the kit's generator draws a source or drain
region of another width than ``sd_extent_um`` in ``tool/kits/sky130.tcl``.

Layout
------

``layout/pump_out.tcl`` draws the stage in Magic from the parameter file, with the procedures
that it shares with ``layout/pump_stage.tcl`` in ``layout/draw.tcl``. You build it with
``make layout``, which writes ``build/layout/pump_out.gds`` and
``build/layout/pump_out.wells.spice``.

The devices sit in one row under C1, inside the deep n-well: MD, MS, MWA, the PW tap, MWB, MN
and MDO in PW, then MP and MO in the n-well band, MXA, the PWX tap and MXB in PWX, and MWC and MWD
in the band on the right. C2 is placed to the right of C1 with the bottom plates' met3 abutting,
and CX and CY are stacked to the right of C2. The devices are wired in li, met1 and met2 only, so
the MIM capacitors can cover them.

The nets run as horizontal met2 tracks, reached by the devices' met1 columns and gate pads.

.. list-table::
   :header-rows: 1

   * - track
     - y (um)
     - runs
   * - NODE
     - 1.975
     - the whole width
   * - PREV, VPP
     - 2.475
     - PREV from the left edge to MS, VPP from MDO to the right edge
   * - X
     - 2.975
     - from MP, under MXA, MXB, MWC and MWD, to CX
   * - PREV
     - 4.675
     - from MS over MWA, MWB and MN to CX's bottom plate
   * - Y
     - 5.570
     - from MXA over MXB, MWC and MWD to CY
   * - GA
     - 9.325
     - from MS to MO

Beside the device row the runs turn in met1 under CX, so that they cross the tracks. X drops to a
met3 island below CX and Y climbs to one above CY, each with a via3 into the top plate. PREV and
NODE land through a via2 on the met3 of CX's and CY's bottom plates beside the MIM. NODE reaches
the top plates of C1 and C2 through islands below them, as in ``pump_stage``. VPP rises in met2
along the right edge to a met3 island level with Y's and ends in a met4 tab at the edge, because
the kit draws the bottom-plate contacts of CX and CY in met4 along the rest of that edge. The
generator stops if two met2 tracks come closer than met2.2 allows, or if a run cannot land on its
capacitor.

The ports are placed where ``layout/pump_core.tcl`` joins them (``doc/floorplan.rst``). pump_core
places the stage sideways, so the left edge faces x5 and the right edge faces the output
capacitor.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place (um)
   * - PREV
     - met2
     - left edge, y = 2.475
   * - NODE
     - met2
     - left edge, y = 1.975 (the track runs the whole width)
   * - CLK
     - met3
     - between the MIMs of C1 and C2 (26.9, 14.965), on a plate that reaches the top edge
   * - VPP
     - met4
     - tab at the right edge, y = 25.725 to 26.725
   * - VSS
     - met1
     - edge ring, left side (0.42, 14.185)

The figures below come from ``.ci/run`` on a clean clone at commit 23c9d2a, the size from
``make layout`` with the committed ``design/vpp_pump.params`` and the checks from ``signoff run
signoff/vpp_pump.toml``, with LVS against the netlist of ``xschem/pump_out.sch``
(``build/netlist/pump_out.spice``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - width
     - 70.060 um
   * - height
     - 28.365 um
   * - area
     - 1987.3 um2
   * - DRC (KLayout deck and Magic full rules)
     - pass
   * - LVS (16 devices, 5 ports)
     - pass
   * - extracted wiring
     - 334.5 fF, 233 resistors

Sizes
-----

The figures above are for these sizes. ``tests/run_magic.test.sh`` draws the stage with sizes of
its own (``tests/cases/layout/pump_out.params``, 30 um units, 76.720 x 31.965 um), so that its hand
figures hold whatever ``make size`` writes.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - ``cap_w`` x ``cap_l``, ``cap_units``
     - 26.395 x 26.395 um, 2
   * - ``ms_w``, ``mn_w``, ``mp_w``
     - 4.055, 8.110, 8.110 um
   * - ``mo_w``, ``mo_nf``
     - 12.720 um, 2
   * - ``md_w``, ``mx_w``, ``sel_w``
     - 8.110, 2.0, 1.0 um
   * - every ``_l`` of a MOS
     - 0.5 um
   * - ``boost_w`` x ``boost_l``
     - 10.540 x 10.540 um

Wells
-----

``build/layout/pump_out.wells.spice`` holds one ``.param`` line with the wells' areas (m2) and
perimeters (m) for the benches' junction diodes: ``out_pw_area`` and ``out_pw_perim`` for PW,
``out_pwx_area`` and ``out_pwx_perim`` for PWX, and ``out_dnw_area`` and ``out_dnw_perim`` for the
deep n-well with its n-well ring against the substrate. The names differ from those of
``pump_stage.wells.spice``, so that a bench can include both files. The generator measures the rectangles in Magic after
drawing and stops if the n-well does not close round each p-well hole.

.. list-table::
   :header-rows: 1

   * - well
     - drawn
     - area
     - perimeter
   * - PW
     - 9.510 x 8.790 um
     - 83.59 um2
     - 36.60 um
   * - PWX
     - 3.990 x 8.790 um
     - 35.07 um2
     - 25.56 um
   * - DNW
     - 22.820 x 11.650 um
     - 265.85 um2
     - 68.94 um

Note that PWX is tied to VPP, so its junction to the deep n-well lies between VPP and NW.

Open-loop figures
-----------------

The open bench (``benches/open.spice``) runs the extracted pump_core with the loop open: ideal
clocks from enable with the swing ramped over 200 periods, 10 uA drawn from 1 us, and the well
junctions as diodes of the areas in both wells files. It averages VPP over the last 100 of 1500
periods and takes the ripple over the last 10. The device ratings are judged while VPP is at
most 5.6 V (row ``vout_max``, O-04). ``benches/open_post.tcl`` compares the output with
``benches/open.predictions`` for the row ``predict_vout``. The figures are from ``signoff run``
in ``.ci/run`` on a clean clone at commit 23c9d2a (``build/signoff/vpp_pump/spec/open/*/run.log``
and ``post.log``), and the schematic's output from ``make report-schematic`` in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - row bound
     - tt_27
     - ss_120
     - ff_m40
   * - ``vout_open``, output at 10 uA (V)
     - at least 5.53 (``chain_reach``, stretch)
     - 4.899
     - 5.364
     - 4.926
   * - VPP over the last 10 periods (V)
     -
     - 4.916 to 4.923
     - 5.473 to 5.503
     - 4.935 to 4.940
   * - ``ripple_open_mv``, over the last 10 periods (mV)
     -
     - 6.615
     - 30.28
     - 4.867
   * - predicted output (V)
     -
     - 7.482
     - 7.563
     - 7.350
   * - ``vout_err_pct``, error of the prediction (%)
     - at most 20 (``predict_vout``)
     - 52.7
     - 41.0
     - 49.2
   * - schematic's output at 10 uA (V)
     -
     - 7.022
     - 7.024
     - 6.900
   * - ``vout_open`` at VDD 1.0 V (V)
     - at least 5.28 (``reach_low_supply``, stretch)
     - 2.439
     - 2.475
     - 2.367
   * - ``body_fwd_mv``, worst forward bias of a junction, steady (mV)
     - at most 300 (``chain_body_fwd``, stretch)
     - 365.3
     - 420.9
     - 385.4
   * - ``mim_margin_v``, MIM capacitors to 5.0 V (V)
     - at least 0 (``chain_mim_rating``, stretch)
     - 0.389
     - 0.196
     - 0.340
   * - ``nvt_margin_v``, native diodes to their VDS and VBS ranges (V)
     - at least 0 (``chain_native_rating``)
     - 0.968
     - 1.052
     - 0.909
   * - ``hvn_margin_v``, ``nfet_g5v0d10v5`` devices to their VDS and VGS ranges (V)
     - at least 0 (``chain_switch_rating``)
     - 3.273
     - 3.322
     - 3.318
   * - ``hvp_margin_v``, ``pfet_g5v0d10v5`` devices to their VDS and VGS ranges (V)
     - at least 0 (``chain_pmos_rating``)
     - 3.366
     - 3.377
     - 3.389

At the end of the 1500-period run the extracted pump_core is still in the low operating state of
the switched output stage. In that state the top stages and the output stage lack each other's
drive (O-02 in ``doc/design_review.rst``). Its schematic reaches the high state at
every CI corner. In the review's regulation probes X rises only 0.56 to 0.7 V above VPP, because
its charge is shared with GA and NW, so MS sees 1.2 to 1.4 V of drive rather than about 2 VDD
(RV-02). MO on a gate of its own (RV-01) and boost capacitors sized for the load of GA and NW are
the next steps, and neither is built. The rows ``chain_reach``, ``reach_low_supply`` and
``predict_vout`` stand in ``signoff/pending`` with these figures, and ``doc/sizing.rst`` gives the
misses of the output and ripple predictions.

Note that the output still rises at the end of the run at every corner, with its highest value at
the last point. Over the last 10 periods VPP lies 10 to 24 mV above the 100-period average at
tt_27 and ff_m40, and 109 to 139 mV above it at ss_120, so the output and ripple at ss_120 are not
steady-state figures.

VPP never passes 5.6 V in these runs, so the margins of the whole run (``*_open_v``) equal those
above. The worst junction in steady state is n+ against its p-well at ss_120 and p+ against its
n-well at tt_27 and ff_m40 (``unmet:chain_body_fwd`` and RV-04). Every p-well stays at least
0.65 V below its deep n-well, and every deep n-well at least 2.57 V above the substrate.
