Sizing
======

``pumpsize size`` sizes vpp_pump from the specification, the device tables that the tool sweeps
itself and the designer's choices in ``design/vpp_pump.tcl``. Each figure is taken at its worst
corner, chosen by ``corners::worst``. You run it with ``make size``, which writes
``design/vpp_pump.params`` and the sizes in ``xschem/*.sch``:

.. code-block:: sh

   tclsh tool/pumpsize.tcl size --spec signoff/vpp_pump.toml --tables build/tables \
       --out design/vpp_pump.params

The sizing figures on this page come from ``make test`` at commit 3d49805 on a clean clone under
``.ci/run``, as printed by the rerun of the sizes (``make check-repeat`` at that commit, now
``make repeat``), at the three CI corners tt_27, ss_120 and ff_m40, with the tables of
``make tables`` from the same run. The prediction table at the end has a run of its own.

Devices
-------

.. list-table::
   :header-rows: 1

   * - choice
     - figure
     - tt_27
     - ss_120
     - ff_m40
     - chosen
   * - transfer switch
     - R.W (Ohm um) at L 0.5 um, VGS 2.3 V: ``nfet_g5v0d10v5``, p-well at PREV (VSB 0)
     - 2975
     - 4253
     - 2209
     - yes
   * -
     - ``pfet_g5v0d10v5`` in its own n-well (VSB 0)
     - 10392
     - 13332
     - 8086
     -
   * -
     - ``nfet_g5v0d10v5`` in the substrate at the fifth stage (VSB 5 V)
     - 4785
     - 7552
     - 3219
     -
   * - diodes MD, MD6, MO
     - ``nfet_05v0_nvt`` drop (V) at 5 uA/um, VSB 5 V
     - 1.008
     - 1.005
     - 1.000
     - the kit's only native 5 V device
   * - capacitor
     - ``cap_mim_m3_1``, 30 x 30 um (pF)
     - 1.818
     - 2.040
     - 1.608
     - least density at ff_m40

Sizes
-----

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - rule, at the worst corner
   * - pump_stage
     - C 2 units of 30 x 30 um
     - The reach (V_out at 10 uA at least the trip plus 0.25 V, ``unit_reach_margin_v``) with
       the charge each stage returns (211 fC a cycle at ff_m40) is 5.171 V with one unit and
       5.686 V with two (ff_m40), so the tool takes two (``cap_units``). The 45 uA need is
       3.13 pF a stage (ff_m40).
   * - pump_stage
     - MS 4.055/0.5 um
     - 2 I R_on at 45 uA must stay under half of the 189 mV of row ``stage_drop``, so R_on is at
       most 1050 Ohm with R.W 4253 Ohm um (ss_120).
   * - pump_stage
     - MN 8.110/0.5, MP 8.110/0.5, MD 4.055/1.0 um
     - 2, 2 and 1 times MS. MP as wide as MN keeps GATE following NEXT in the non-overlap gaps
       (``doc/stage_study.rst``).
   * - pump_stage
     - MWA to MWD 1.0/0.5 um
     - The well selectors carry only well charge, so they take the smallest practical size
       (``selector_w_um``).
   * - pump_out
     - C 30 x 30 um, MD6 and MO 18/1 um
     - Each diode conducts half the period, so 45 uA peaks at 90 uA, 5 uA/um in 18 um.
   * - pump_core
     - C_out 23 units of 30 x 30 um
     - The ripple must stay within 0.7 of the 50 mV row with two transfers a burst of the
       two-unit stages, which asks for C_L + C_out of 46.23 pF (ss_120).
   * - pump_core
     - C_out's bottom plates on VDD (``cout_plate vdd``)
     - A unit from VPP to VSS would see up to 5.6 V (row ``vout_max``) against the 5.0 V of
       cap_mim_m3_1. On VDD it sees at most 4.6 V, because the least supply is 1.0 V (1.2 V less
       the line step), and takes 20700 um2. Series pairs from VPP to VSS see 2.8 V a unit but
       take 92 units (82800 um2), so the tool takes VDD as the least area within the rating.

A step of the supply reaches VPP through C_out by C_out / (C_out + C_L + 9.4 fF), at most 0.824
(ss_120), so the 0.2 V line step moves VPP by 165 mV before the loop responds. The 9.4 fF is MO's
own capacitance at VPP (``design/vpp_own_cap.spice``). These figures are printed by
``tclsh tool/pumpsize.tcl size`` at commit f508744.

The line step (VDD 1.0 V) leaves the open-loop output under the trip point at every CI corner
(4.35 V at 10 uA, ff_m40), so the stretch row ``line`` cannot be met with five stages as they
are.

Prediction beside simulation
----------------------------

``make report-schematic`` runs the stage and chain benches on the schematic netlists and writes
each prediction beside its simulated figure into ``build/report/schematic.md``. Every MOS of the
schematic carries the junction areas and perimeters of its drawn source and drain (see
``doc/pump_stage.rst``). The figures below are from ``make report-schematic`` in ``.ci/run``
on a clean clone at commit 4be3d3c.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - predicted
     - simulated
     - error (%)
   * - stage_drop (mV), 45 uA
     - tt_27
     - 57.5
     - 55.66
     - +3.3
   * - v_out_load (V), 10 uA, loop open
     - tt_27
     - 5.748
     - 5.638
     - +2.0
   * - ripple_open (mV)
     - tt_27
     - 1.081
     - 1.291
     - -16.3
   * - stage_drop (mV)
     - ss_120
     - 87.54
     - 94.38
     - -7.2
   * - v_out_load (V)
     - ss_120
     - 5.863
     - 5.676
     - +3.3
   * - ripple_open (mV)
     - ss_120
     - 0.9839
     - 1.609
     - -38.9
   * - stage_drop (mV)
     - ff_m40
     - 36.35
     - 33.7
     - +7.9
   * - v_out_load (V)
     - ff_m40
     - 5.631
     - 5.571
     - +1.1
   * - ripple_open (mV)
     - ff_m40
     - 1.192
     - 1.295
     - -8.0

The open-loop ripple at ss_120 misses by more than 20 %, and it is a ``miss:`` row in
``signoff/pending``. The model drains C_L + C_out for half a period, a gap and two edges, and
leaves out the output diode's own drop while it conducts. The open-loop output follows the
schematic within 3.3 % at the three corners. Before the junctions were written (commit e17d4e2),
the schematic chain gave 5.686, 5.738 and 5.624 V, so the drawn junctions take 48 to 62 mV of the
output. The chain with extracted stages gives less again (``signoff/pending``; its output stage is
still pump_out's schematic, because pump_out is not drawn yet), so the rest of that gap lies
in what extraction adds besides the junctions.

``make report-extracted`` makes the same table for the extracted view after ``signoff run``. It
reads ``vout_open`` and ``ripple_open_mv`` of the ``open`` bench from signoff's run logs at the
three CI corners, and a miss of more than 20 % needs a ``miss:report:FIGURE_CORNER_extracted``
row. The open bench's own row ``predict_vout`` is judged by ``benches/open_post.tcl``, which
compares each run with ``benches/open.predictions``. That file holds the predicted output and
ripple at each CI corner's own supply and at 1.0 V, and ``make size`` and ``make
open-predictions`` write it.
