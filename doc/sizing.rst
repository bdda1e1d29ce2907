Sizing
======

``pumpsize size`` sizes vpp_pump from the specification, the device tables that the tool sweeps
itself and the designer's choices in ``design/vpp_pump.tcl``. Each figure is taken at its worst
corner, chosen by ``corners::worst``. You run it with ``make size``, which writes
``design/vpp_pump.params`` and the sizes in ``xschem/*.sch``:

.. code-block:: sh

   tclsh tool/pumpsize.tcl size --spec signoff/vpp_pump.toml --tables build/tables \
       --out design/vpp_pump.params

The figures on this page come from ``.ci/run`` on a clean clone at commit 23c9d2a, at the
three CI corners tt_27, ss_120 and ff_m40. The sizing figures are the printout of the command
above run in that clone on the tables of its ``make tables``, and the parameter file it writes
equals the committed ``design/vpp_pump.params``.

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
     - for MO
   * -
     - ``nfet_g5v0d10v5`` in the substrate at the fifth stage (VSB 5 V)
     - 4785
     - 7552
     - 3219
     -
   * - stage diode MD
     - ``nfet_05v0_nvt`` drop (V) at 5 uA/um, L 1.0 um, VSB 0
     - 0.326
     - 0.311
     - 0.331
     - the kit's only native 5 V device
   * -
     - the same at VSB 5 V
     - 1.008
     - 1.005
     - 1.000
     -
   * - capacitor
     - ``cap_mim_m3_1``, 26.395 x 26.395 um, the stages' unit (pF)
     - 1.409
     - 1.583
     - 1.245
     - least density at ff_m40
   * -
     - ``cap_mim_m3_1``, 30 x 30 um, C_out's unit (pF)
     - 1.818
     - 2.040
     - 1.608
     -

Sizes
-----

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - rule, at the worst corner
   * - pump_stage, pump_out
     - C 2 units of 26.395 x 26.395 um
     - The unit is the capacitance that a stage needs to hold V_out at 45 uA at 5 V (rows
       ``load45_*``), 1.245 pF at ff_m40, drawn at that corner's density. One unit reaches
       6.687 V at 10 uA (ff_m40) against the reach target of 5.530 V (the trip plus 0.25 V,
       ``unit_reach_margin_v``), so the reach alone takes one unit and ``cap_units_min`` sets two.
   * - pump_stage
     - MS 4.055/0.5 um, one finger
     - 2 I R_on at 45 uA must stay under half of the 189 mV of row ``stage_drop``, so R_on is at
       most 1050 Ohm with R.W 4253 Ohm um (ss_120). The drop is 94.4 mV at 4.055 um.
   * - pump_stage
     - MN 8.110/0.5, MP 8.110/0.5, MD 4.055/1.0 um
     - 2, 2 and 1 times MS. MP as wide as MN keeps GATE following NEXT in the non-overlap gaps
       (``doc/stage_study.rst``).
   * - pump_stage, pump_out
     - MWA to MWD 1.0/0.5 um
     - The well selectors carry only well charge, so they take the smallest practical size
       (``selector_w_um``).
   * - pump_out
     - MS6 4.055/0.5 um, MO 12.720/0.5 um in 2 fingers
     - MS6 (pump_out's MS) takes MS's size. MO matches MS6's R_on with the PMOS's worst R.W,
       4.055 x 13332 / 4253 = 12.710 um, and is drawn in two fingers because a finger must stay
       within 10 um (``ms_finger_max_um``). Each drops 21.0 mV at 10 uA (ss_120).
   * - pump_out
     - MN6 and MP6 8.110/0.5 um, MD6 and MDO 8.110/0.5 um, MXA and MXB 2.0/0.5 um
     - MN6 and MP6 are twice MS6, as in the stages. The start-up diodes are twice MS6
       (``out_start_ratio``), with which the schematic reaches the high state from enable at
       1.2 V (O-02 in ``doc/design_review.rst``). The boost pair takes ``boost_pair_w_um``.
   * - pump_out
     - CX and CY 10.540 x 10.540 um
     - Each is at least eight times the 25.0 fF of gate on GA (MS6 and MO), so that GA follows X
       (``boost_cap_ratio``).
   * - pump_core
     - C_out 23 units of 30 x 30 um
     - The ripple must stay within 0.7 of the 50 mV row with one transfer a burst (n_burst 1,
       O-03) and a loop delay of two periods, which asks for C_L + C_out of 46.68 pF (ss_120). The
       36.68 pF of C_out take 23 units at ff_m40's 1.608 pF, and give 28.7 mV.
   * - pump_core
     - C_out's bottom plates on VDD (``cout_plate vdd``)
     - A unit from VPP to VSS would see up to 5.6 V (row ``vout_max``) against the 5.0 V of
       cap_mim_m3_1. On VDD it sees at most 4.6 V, because the least supply is 1.0 V (1.2 V less
       the line step), and takes 20700 um2. Series pairs from VPP to VSS see 2.8 V a unit but
       take 92 units (82800 um2), so the tool takes VDD as the least area within the rating.

The open-loop output is predicted as V_oc - (6 I + 5 f q_rev) / (f C), where V_oc is VDD plus six
boosts of alpha VDD less the drops of MS6 and MO. With these sizes the tool predicts:

.. list-table::
   :header-rows: 1

   * - figure
     - worst corner
     - predicted
     - bound
   * - V_out at 10 uA
     - ff_m40
     - 7.351 V
     - at least 5.530 V (trip plus ``unit_reach_margin_v``)
   * - V_out at 45 uA
     - ff_m40
     - 6.508 V
     - at least 5 V (``load45_min``, stretch)
   * - ripple in regulation
     - ss_120
     - 28.7 mV
     - at most 35.0 mV (``ripple_fraction`` of the row ``ripple``)
   * - MS drop at 45 uA
     - ss_120
     - 94.4 mV
     - at most 94.5 mV (``drop_fraction`` of ``stage_drop``)
   * - V_out at 10 uA, VDD less the 0.2 V line step
     - ff_m40
     - 6.011 V
     - at least 5.280 V (the trip, row ``line``, stretch)

With the switched output stage the line step no longer takes the predicted output under the trip.
Note that the prediction holds only for a pump running in its high state. From enable at 1.0 V
the extracted pump_core reaches 2.37 to 2.48 V (row ``reach_low_supply``, O-02). On the
schematic a pump already in its high state stays above the trip after the step (O-02). The
extracted pump_core does not: stepped from its high state at 1.2 V to 1.0 V, it falls back to its
low operating state, under the trip.

A step of the supply reaches VPP through C_out by C_out / (C_out + C_L + 9.4 fF), at most 0.824
(ss_120), so the 0.2 V line step moves VPP by 165 mV before the loop responds. The 9.4 fF is the
estimate ``c_vpp_own_f`` in ``design/vpp_pump.tcl``, which ``design/vpp_own_cap.spice`` measured
on the first output stage's native MO and which is not redone for the switched stage.

The printout ends with the parts that each node's open-circuit levels allow. At node 5 neither
one cap_mim_m3_1 nor the native diode is within its ratings, and the tool asks for a series pair
of capacitors, which ``unbuilt:cell:pump_stage_top`` in ``signoff/pending`` holds open (RV-05).
Its lines for the output stage still rate MD6 and MO as the first design's native diodes
(``miss:test:ratings:sized_stages_within_ratings``).

Prediction beside simulation
----------------------------

``make report-schematic`` runs the stage and open benches on the schematic netlists and writes
each prediction beside its simulated figure into ``build/report/schematic.md``. Every MOS of the
schematic carries the junction areas and perimeters of its drawn source and drain (see
``doc/pump_stage.rst``). ``make report-extracted`` writes the same table for the open bench on the
extracted pump_core into ``build/report/extracted.md``. Both tables below are from ``.ci/run`` on
a clean clone at commit 23c9d2a. The stage drop comes from the stage bench at 45 uA, and the
output and the ripple from the open bench at 10 uA with the loop open.

.. list-table:: Schematic
   :header-rows: 1

   * - figure
     - corner
     - predicted
     - simulated
     - error (%)
   * - stage_drop (mV)
     - tt_27
     - 52.74
     - 49.19
     - +7.2
   * - v_out_load (V)
     - tt_27
     - 7.482
     - 7.022
     - +6.6
   * - ripple_open (mV)
     - tt_27
     - 1.081
     - 8.132
     - -86.7
   * - stage_drop (mV)
     - ss_120
     - 85.97
     - 86.42
     - -0.5
   * - v_out_load (V)
     - ss_120
     - 7.563
     - 7.024
     - +7.7
   * - ripple_open (mV)
     - ss_120
     - 0.9839
     - 9.103
     - -89.2
   * - stage_drop (mV)
     - ff_m40
     - 32
     - 29.48
     - +8.6
   * - v_out_load (V)
     - ff_m40
     - 7.35
     - 6.9
     - +6.5
   * - ripple_open (mV)
     - ff_m40
     - 1.192
     - 8.929
     - -86.7

.. list-table:: Extracted
   :header-rows: 1

   * - figure
     - corner
     - predicted
     - simulated
     - error (%)
   * - v_out_load (V)
     - tt_27
     - 7.482
     - 4.899
     - +52.7
   * - ripple_open (mV)
     - tt_27
     - 1.081
     - 6.615
     - -83.7
   * - v_out_load (V)
     - ss_120
     - 7.563
     - 5.364
     - +41.0
   * - ripple_open (mV)
     - ss_120
     - 0.9839
     - 30.28
     - -96.8
   * - v_out_load (V)
     - ff_m40
     - 7.35
     - 4.926
     - +49.2
   * - ripple_open (mV)
     - ff_m40
     - 1.192
     - 4.867
     - -75.5

On the schematic the stage drop and the open-loop output are within 8.6 % at every corner.

The open-loop ripple on the schematic is seven to nine times the prediction. The model drains
C_L + C_out at the load for half a period, a gap and two edges, but MO conducts back from VPP
into node 6 in the gap after PHI2 falls, while GA still holds node 5 (RV-01 in
``doc/design_review.rst``). The three corners are the rows ``miss:report:ripple_open_CORNER`` in
``signoff/pending``.

The extracted output is 2.2 to 2.6 V under the prediction, because the extracted pump_core is
still in the low operating state of the switched output stage, and rising, at the end of the
1500-period run (O-02 and RV-02). The model does not hold that state. These misses are the rows
``miss:report:v_out_load_CORNER_extracted``, and the spec row ``predict_vout`` stands open for the
same figures. The rows ``miss:check:reach_tt_27`` and ``miss:check:reach_ff_m40`` record that
``make check-design`` passes the reach on the prediction while the extracted output lies under it.

The extracted ripple misses for the same reasons, back-flow through MO and the low state, and is
listed as ``miss:report:ripple_open_CORNER_extracted``. Note that at ss_120 VPP still rises over
the last 10 periods (5.473 to 5.503 V, against an average of 5.364 V over the last 100), so the
30.28 mV there holds that rise as well as the ripple.

``make report-extracted`` reads ``vout_open`` and ``ripple_open_mv`` from the open bench's run
logs of ``signoff run``, so it runs after signoff. An error of more than 20 % needs a
``miss:report:FIGURE_CORNER`` row in ``signoff/pending``, with ``_extracted`` added for the
extracted view. The open bench's own row ``predict_vout`` is judged by ``benches/open_post.tcl``,
which compares each run with ``benches/open.predictions``. That file holds the predicted output
and ripple at each CI corner's own supply and at 1.0 V, and ``make size`` and ``make
open-predictions`` write it.
