Design review
=============

This table holds every finding of the design reviews of vpp_pump and of the cases that later
work showed to hold. Each row gives the case that fails, its severity, the fix that the design
takes (or the reason for none), and the test or run that covers it. The findings DR-01 to DR-14
come from the review of the plan, DR-15 to DR-19 from the review of the stage redesign, J-01
from the second review of the plan (issue 7, case 1), and S-01 to S-05 from the review of the
chosen stage (selected wells and a ramped clock swing, ``doc/stage_study.rst``), held on the
requirements and the change alone before its layout was drawn (issue 11). R-01 to R-09 come
from the review of issues 9 to 11 and are repaired in issue 19. O-01 to O-04 are the cases
that drew the switched output stage of pump_core (issue 12), RV-01 to RV-09 the findings of the
review of that change (held on the requirements and the change alone, with ngspice probes of its
own in a regulation loop with an ideal comparator), and F-01 the floorplan's.

Where a row quotes the chain bench after extraction, only its five stages are extracted: the
output stage there is the first pump_out's schematic netlist (two native diodes). Since issue
12 the open and start benches run on pump_core, whose cells are all extracted.

The last column starts with one of these words:

- *covered*: the named test or run exists and runs in CI (``.ci/run``) on every landing.
- *partly covered*: the named part runs in CI, and the rest is not built yet or not pinned.
- *not built yet*: nothing covers the case yet, and the column names the part that will.
- *none needed*: the fix removed the case.

Issue numbers refer to the project's issue list. ``make test`` runs every test named here
except where a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 30 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR-01
     - A divider footer that opens in sleep lets FB charge to VPP within about 0.5 us, so the
       comparator's 1.8 V input pair sees 5.5 V once EN falls.
     - high
     - The divider is always connected (FB = VPP / 8.8, under 0.7 V in every mode). The ``reg``
       bench ends with 1 us of sleep and the ``soa`` row spans the whole run. Every device has
       a rating, and one without a rating is an error.
     - not built yet: the divider (issue 14), the ``reg`` bench and the rating check
       (``vpp_pump:spec:soa`` in ``signoff/pending``).
   * - DR-02
     - The loop pumps at least two transfers a burst, so the ripple reaches 56 to 66 mV against
       50 mV, and a one-transfer ripple model misses by 50 to 100 %.
     - high
     - The phase plan is written down. The ripple model takes n_burst from it and adds the
       droop. The output capacitor is sized at its worst corner.
     - partly covered: ``tests/dickson.test`` (``ripple_two_transfers_into_15pf_is_56mv``,
       ``c_total_for_50mv_is_20p8pf``, ``n_burst_is_two_with_the_pipeline``) and
       ``tests/size.test`` (``output_capacitor_units_just_past``, ``ripple_within_its_share``).
       ``tests/predict.test`` (``ripple_reg_by_hand``, ``trip_budget_by_hand``) holds the
       printed ripple at tt_27 to a hand value from the inputs, within 1e-4. The ``reg`` bench
       (rows ``ripple`` and ``predict_ripple``) is not built yet.
   * - DR-03
     - The output stage has no following node, and a native device at 5 V of body bias has
       about 0.7 V of threshold, so V_oc is about 0.9 V under the first estimate and
       regulation is lost at ss.
     - high
     - The tool takes the last stage's drop from its device tables at the stage's body bias.
       The output diodes of ``pump_out`` are sized for 45 uA. The ``open`` bench includes the
       output stage.
     - partly covered: ``tests/devices.test``
       (``native_drop_8_1_at_10ua_5v_matches_direct_op_of_native_drop_spice_tt_27``, against a
       direct ``.op`` of ``design/native_drop.spice``), ``tests/dickson.test``
       (``v_oc_last_stage_drop_0p9_gives_6p0``), ``tests/predict.test`` (``v_oc_by_hand``),
       ``tests/size.test`` (``output_diodes_by_hand``, and
       ``output_diode_drops_at_tt_27_by_hand``, which reads the drop at the trip point's body
       bias from the table rows by hand, so a body bias of 0 fails). The ``open`` bench is not
       built yet
       (pump_core, issue 12); ``make report-schematic`` runs the chain bench in its place.
   * - DR-04
     - A footer's weak gate drive moves the trip point by about +150 mV, and READY can rise at
       enable on a stale FB.
     - medium
     - No footer (DR-01). READY needs a "below" decision after EN before the first "above".
     - not built yet: the ``reg`` bench (``t_ready_us``) and the clkgen bench.
   * - DR-05
     - EDA tools installed from apt are other versions (no Magic, ngspice 44), so the tables
       move in the last digit and the repeatability check refuses the landing.
     - medium
     - ``.ci/run`` checks ngspice 45, xschem 3.4, Magic 8.3 and netgen on PATH, fails with a
       clear message and installs none of them. Every dimension is rounded to the 5 nm grid.
     - covered: ``.ci/run`` on a clean clone; ``make repeat`` and signoff's ``rebuilt``
       check (R-07); ``tests/size.test``
       (``grid_rounds_up``, ``every_length_on_the_grid``, ``command_twice_is_byte_identical``).
   * - DR-06
     - The divider fault as first planned could not be judged, and a fault entry that lands
       before its target passes asks for a pending row that the locked list refuses.
     - medium
     - One patch lifts the trip above 5.6 V, caught by the tool's design check and by
       ``trip_mc``. A fault entry lands only once its target passes without it.
     - partly covered: signoff's faults check runs ``shorted_pump_cap`` (caught by LVS) and
       ``worst_corner_swapped`` (caught by ``tests/corners.test``). The divider fault is not
       built yet (issue 14).
   * - DR-07
     - A layout check passes when it cannot run: ``magic -dnull`` exits 0 after a Tcl error,
       ``load`` of a missing cell makes an empty one, and a ring check that finds no device is
       vacuously true.
     - high
     - A generator passes only on its last line ``layout: DONE CELL`` and exits 1 on any error.
       The ring check passes only on ``ring_check: PASS devices=N``, with N from the parameter
       file.
     - partly covered: ``layout/run_magic.sh`` and ``tests/run_magic.test.sh`` (a Tcl error, no
       success line, another cell's line, a missing generator, a missing, incomplete or garbled
       parameter file). The ring check and its ``guard_ring_gap`` fault are not built yet
       (``unbuilt:layout:guard_ring``).
   * - DR-08
     - A trip point high in the band, chosen for efficiency, fails ``trip_mc`` at the mismatch
       tail: 2.2 sigma of 40 samples is 140 mV, so the trip reaches 5.64 V.
     - high
     - The trip is centred near 5.3 V. The budget of 2.2 sigma, ripple and one late transfer
       must fit in the room to the nearer band edge. The offset sigma is sized to about 5 mV.
     - partly covered: ``make check-design`` and ``tests/check.test``
       (``budget_just_over_room_fails``, ``budget_just_under_room_passes``,
       ``trip_above_the_band_fails_the_check``), ``tests/predict.test``
       (``trip_sigma_by_hand``, ``trip_budget_by_hand``, each against a hand value within 1e-4).
       The ``trip`` bench is not built yet (issue 14).
   * - DR-09
     - The fifteen-corner specification is read wrongly: tomllib gives 12 corners and 0 rows
       because it ignores ``include``, and a clamping table lookup judges the wrong corner.
     - high
     - The reader resolves ``include`` and merges. ``make tables PVT=1`` builds tables at every
       corner. A lookup outside a table is an error.
     - covered: ``tests/spec.test`` (``pvt_gives_fifteen_corners_and_fifteen_rows``,
       ``pvt_alone_through_tomllib_gives_twelve_corners_no_rows``), ``tests/gmid.test`` and
       ``tests/devices.test`` (a point just outside each table edge, a corner not built, a
       missing or cut table), ``tests/predict.test`` (``corner_without_tables_fails``,
       ``corner_the_spec_lacks_fails``). ``make tables PVT=1`` is not run in CI.
   * - DR-10
     - CI cannot finish in 60 minutes on a 2-core machine: 168 us of simulation at 26 to 45 s a
       simulated microsecond.
     - high
     - A CI budget of 20 minutes on 8 cores, a 0.2 ns step, benches that start from ``.ic``, the
       45 uA rows in their own bench, and a wall and CPU time printed for every stage.
     - partly covered: every stage of ``make test`` prints its wall and CPU time in the CI log.
       The long benches are not built yet.
   * - DR-11
     - Comparator and divider losses alone hold efficiency near 60 %, and a trip at 5.5 V costs
       the line margin (5.42 V at 1.0 V supply).
     - medium
     - The trip is near 5.3 V, the divider is 20 MOhm or more, and the tool budgets every loss.
       A miss of the stretch row is an ``unmet:`` row with its best figure.
     - partly covered: ``tests/dickson.test`` (``efficiency_dr11_is_59p5pct``,
       ``eff_ceiling_at_5p3v_is_73p6pct``, ``p_divider_20mohm_at_5p3v``,
       ``p_comparator_16p5uw_at_100mhz``), ``tests/predict.test`` (``duty_by_hand``, the four
       ``p_*_by_hand`` tests and ``efficiency_by_hand``). The stretch row is predicted unmet
       (``unmet:predict:efficiency``), and the ``reg`` bench (``efficiency``) is not built yet.
   * - DR-12
     - The fifteen-corner run and the study do not fit one issue: 67 to 114 minutes on 8 cores.
     - low
     - The study takes its extracted half from the fifteen-corner run's ``report.json``. Faults
       stay out of that configuration, and the closing work is split by process corner.
     - not built yet: the study (``unbuilt:study:*``).
   * - DR-13
     - One run of a long bench reaches 2 GB when it saves every vector.
     - medium
     - Decks save only the nets they measure, compute margins inside the deck, and use a
       0.2 ns step.
     - partly covered: the decks' ``.save`` lines (``stage``: four nets and two currents,
       ``start``: thirteen nets, ``chain``: VPP). No test checks them, and the long benches are
       not built yet.
   * - DR-14
     - The divider's poly length was under-estimated by a factor of 2.7: 600 um of 0.35 um
       xhigh_po is 3.7 MOhm, not 10 MOhm.
     - medium
     - 10 MOhm takes about 1,650 um and 20 MOhm about 3,300 um, in the area plan.
     - not built yet: the divider sizing and its test against a hand value (issue 14).
   * - DR-15
     - One boosted output transfer cannot reach the trip point at 1.0 V supply (4.73 to 5.42 V
       at six corners), so the line bench never starts in regulation.
     - high
     - Both output-stage transfers become switches with boosted gates, and reach at 1.0 V is
       part of the target.
     - not built yet: the output stage and the ``open`` bench at 1.0 V (pump_core, issue 12),
       the ``line`` bench.
   * - DR-16
     - A PMOS transfer switch cannot be gated from the following stage: every level the pass
       pair offers lies above its source (VPP 3.12 V against 5.80 V in a probe).
     - high, if chosen
     - The candidate is dropped, and the switch stays a deep-n-well NMOS.
     - none needed: ``pump_stage``'s MS is ``nfet_g5v0d10v5`` (``design/vpp_pump.tcl``), and
       signoff's LVS of ``pump_stage`` compares device types.
   * - DR-17
     - The top of the pump runs outside the kit's documented model ranges: capacitors of nodes
       5 and 6 and the output capacitor see 5.0 to 5.6 V against 5.0 V, and native sources at
       node 5 or 6 see VBS down to -6.8 V against -5.5 V.
     - high
     - The ratings go into ``tool/kits/sky130.tcl`` with their source. The output capacitor's
       bottom plate goes to VDD or it is a series pair, the highest nodes' capacitors are series
       pairs, and a deep-n-well diode replaces the native one above 5.5 V.
     - partly covered: the ratings are in ``tool/kits/sky130.tcl`` with their pages, and
       ``tests/ratings.test`` checks a case just past each. ``pumpsize size`` prints the parts
       that the ratings force stage by stage (series pairs for stage 5 and the output stage; no
       diode within its ratings for stage 5 and the output stage under the rule of R-01,
       ``miss:test:ratings:sized_stages_within_ratings``). The chain bench prints each device
       kind's margin: rows ``chain_native_rating`` and ``chain_switch_rating`` (binding) are met
       with five extracted stages, ``chain_mim_rating`` is not (``unmet:chain_mim_rating``). The series pairs and
       the output stage are not drawn yet (issue 12), and the ``soa`` row waits for ``reg``.
   * - DR-18
     - A diode that a bench adds on an internal net connects to nothing when the net's name
       differs between the views (``x1.wz`` reads 4e-20 V, with no warning), so the bench passes
       a dead node.
     - medium
     - Selected wells are labelled alike in both views, and the bench fails when the net carries
       only the added diode.
     - covered: ``benches/open.spice``, ``benches/start.spice`` and ``benches/stage.spice``
       print no figure unless every cell's NW rises at least VDD/2 above its PW (and pump_out's NW
       above VPP), which a net holding only the bench's diodes never does.
       ``tests/core_bench.test.sh`` (until issue 12 ``tests/chain_bench.test.sh``) runs stand-ins with PW or NW misnamed
       and the study stage with its p-well renamed, and ``tests/stage_bench.test.sh`` a stand-in
       whose wells never part; each must print the warning and no figure. PW and NW are labelled
       in the layout and named in the schematic, and LVS compares them.
   * - DR-19
     - ``MF`` alone is ignored on ``cap_mim_m3_1`` in ngspice: ``MF=2`` gives one unit,
       1.82 pF.
     - low
     - Hand decks repeat the instance.
     - covered: ``tests/stage_cap.test.sh`` measures the charge that a 1 V step on CLK moves
       into NODE of the schematic netlist against ``cap_units`` units by hand (3.636 pF at tt),
       and a copy with one instance of ``MF=2`` must give half. The output capacitor of
       pump_core is drawn as repeated instances in its schematic (the writer's CO1 to CO23).
   * - J-01
     - Body and well junctions conduct at enable and in the non-overlap gaps: a falling edge
       pulls node 2 to about -0.2 V at enable, so stage 1's p-well sits about 1.4 V above its
       deep n-well, and in steady state at 45 uA the p-well at PREV is up to 0.32 V above MS's
       source.
     - high
     - The stage was redesigned (``doc/stage_study.rst``): the p-well is selected from PREV and
       NODE, the deep n-well and MP's n-well from NODE and NEXT, and the clock swing ramps over
       200 periods at enable. That cuts the enable figure from 1.5 V to 0.54 to 0.69 V and the
       steady one to 0.36 to 0.38 V (five extracted stages), but does not meet 300 mV (S-01, S-02).
     - partly covered, measured and not met: signoff's ``open`` and ``start`` benches on
       pump_core (until issue 12 the ``chain`` bench; every junction kind of five stages and the output stage, well junctions as diodes from the layout's well areas)
       and ``stage`` bench on the extracted stage at the three CI corners (rows
       ``start_body_fwd``, ``chain_body_fwd``, ``stage_body_fwd``, stretch, with their
       ``unmet:`` rows). ``tests/core_bench.test.sh`` and ``tests/stage_bench.test.sh`` check
       each junction figure and window against stand-ins with known peaks, including the deep
       n-well's maximum against its minimum. The ``reg`` bench and the rating check carry the
       limit in their pending rows.
   * - S-01
     - The selected wells float whenever their two terminals sit within a threshold of each
       other, which happens in every transfer, and the next edge then moves a terminal past
       them: the p-well, lifted through its 46 fF junction by the swinging deep n-well, sits
       0.38 V above PREV when PREV falls, and the n-well lags NEXT by 0.29 V (review run, tt,
       stage 3); 0.37 to 0.48 V pumping and up to 0.72 V in the first regulation cycles.
     - high
     - Not fixed. The study measured 357 to 386 mV on the schematic chain and 365 to 383 mV
       with five extracted stages. The reviewer's proposal, a deep n-well held at its peak level on a local hold
       capacitor or biased from a higher node, with selectors for the p-well only, is the next
       candidate; wider selectors and coupling capacitors did not help (study variants G, H, I,
       N).
     - partly covered, measured and not met: signoff's ``chain`` and ``stage`` benches
       (``unmet:chain_body_fwd``, ``unmet:stage_body_fwd``).
   * - S-02
     - Enable and burst restarts stay above 300 mV: with the 200-cycle ramp the n-well peaks at
       0.63 to 0.74 V, and a restart after a 1 us stop with both phases low reaches 0.67 V
       (p-well) and 0.80 V (n-well), with nothing ramping on a restart.
     - high
     - Not fixed. A slower ramp lowers the enable figure only a little (1,000 cycles: 460 to
       694 mV on the schematic, against 559 to 709 mV with 200, in the study's window of R-03)
       and breaks the settle row. The well bias of S-01 is the fix that would also cover
       restarts.
     - partly covered: the chain bench's enable window (``unmet:start_body_fwd``). Bursts and
       restarts wait for the ``reg`` bench (issue 12 onward).
   * - S-03
     - MS conducts backwards after PREV's phase falls, because MN can pull GATE to PREV only
       once PREV has fallen: -557 uA peak and about 110 fC a cycle in stage 3 at 10 uA; at
       1.0 V supply the pump reaches about 4 V, and at 45 uA about 4.4 V.
     - high
     - Not fixed. The model now counts this charge (``q_edge``, ``q_gap`` in
       ``pumpsize predict``). A gate phase that turns MS off before PREV falls is the next
       candidate (``unmet:stage_rev``).
     - partly covered, measured and not met: the stage bench's ``q_rev_fc`` (row
       ``stage_rev``), ``tests/dickson.test`` for the model's terms; the 1.0 V and 45 uA reach
       wait for the ``line`` and ``heavy`` benches (``unmet:predict:line``,
       ``unmet:predict:load45``).
   * - S-04
     - The top stage runs outside the ratings open loop: node 5's and node 6's capacitors at
       5.28 and 5.45 V against 5.0 V, MO's VBS at -5.64 V against -5.5 V (review run, tt).
     - high
     - As DR-17: series pairs for stage 5 and the output stage (printed by ``pumpsize size``),
       not drawn yet.
     - partly covered: the chain bench's margins (``unmet:chain_mim_rating``; the native margin
       is met with five extracted stages, 0.086 V at ss_120, because that output stays lower).
   * - S-05
     - A ramp counted in cycles of a clock that starts at a quarter rate takes up to
       200 x 40 ns = 8 us, longer than the 6 us settle row; with the reviewer's rate schedule
       VPP reached 5.0 V at 4.29 us against 2.19 us without the ramp.
     - medium
     - clkgen must ramp the driver supply over a fixed time from the full-rate timebase
       (1 to 2 us). The chain bench ramps over 200 periods of the full-rate clock.
     - not built yet: clkgen (``unbuilt:cell:clkgen``) and the ``reg`` bench's settle row.
   * - R-01
     - The tool and the chain bench held a symmetric device to its ratings in two ways. ``pumpsize
       size`` and ``tests/ratings.test`` took a native diode's VBS against both terminals and
       refused stage 4's native (VBS -5.86 V against -5.5 V), a point the kit's table accepts,
       while ``benches/chain.spice`` took the lower terminal of the top three natives only.
     - medium
     - One rule in ``tool/kits/sky130.tcl``, beside the ratings (``source lower`` for an NMOS,
       ``source higher`` for a PMOS), citing the SKY130 device pages, section "Operating Voltages
       where SPICE models are valid" ("5.0V native NMOS FET": VDS 0 to 5.5 V, VBS +0.3 to
       -5.5 V). The pages name no source and give no VBD. The table is in the model's own frame,
       because BSIM4 swaps source and drain so that an NMOS's VDS never runs below 0, so the body
       against the far terminal is bounded through VBS - VDS alone. ``ratings::diode_stress`` and
       the chain bench (all seven natives) use it. Stage 5 and the output stage still have no
       diode within ratings on the tool's open-circuit levels, so ``unbuilt:cell:pump_stage_top``
       and its miss stay. The schematic chain misses ``chain_native_rating`` (-0.180 to -0.070 V,
       VPP's peak of 5.57 to 5.68 V on MO's lower terminal; ``signoff sim --schematic`` at
       commit 4be3d3c), which five extracted stages meet (0.086 V at ss_120), so a pump that
       reaches further must replace MO (issue 12).
     - covered: ``tests/ratings.test`` (``native_source_lower_just_past``,
       ``native_source_lower_swapped``, ``native_source_lower_just_inside``,
       ``native_far_terminal_bounded_through_vds``, the missing or garbled rule cases) and
       ``tests/native_rating.test.sh`` (the open bench on stand-ins since issue 12, a source just past in both
       orders with equal ``nvt_margin_v``, just inside, stage 2's native leading). Still failing,
       listed: ``miss:test:ratings:sized_stages_within_ratings``.
   * - R-02
     - The schematic netlists carried no source and drain junctions (the symbols' LVS format
       drops ``ad``, ``as``, ``pd`` and ``ps``), so the schematic chain reached 5.624 to 5.738 V
       where five extracted stages gave 5.347 to 5.418 V, and the model was judged against the
       optimistic view.
     - medium
     - ``sd_extent_um`` (0.29 um) in ``tool/kits/sky130.tcl``. The schematic writer gives every
       MOS ``ad``, ``as``, ``pd`` and ``ps`` from it, and ``nrd`` and ``nrs`` at the models' own
       0.14/W (``sd_squares_um``), which the extracted netlist leaves in force. The netlists use
       the symbols' full format, and ``layout/pump_stage.tcl`` stops if the drawn diffusion past
       a gate differs from the extent. The schematic chain now gives 5.638 / 5.676 / 5.571 V at
       tt_27 / ss_120 / ff_m40 (``make report-schematic`` in ``.ci/run`` at commit 4be3d3c),
       still 0.23 to 0.27 V above the extracted stages, whose gate wiring it lacks.
     - covered: ``tests/junction_area.test.sh`` (MS by hand, 1.17595 um2 and 8.69 um, against the
       extracted 1.1774 um2 and 8.7 um at W rounded to 4.06 um; every stage MOS between the views;
       nrd in the schematic and none in the extraction), ``tests/xschem.test`` (each value by
       hand, a missing, garbled or zero extent, no squares), ``tests/run_magic.test.sh`` (an
       extent 0.2 nm off fails, 0.05 nm passes, three fingers, two refused). LVS still passes.
   * - R-03
     - The stage study measured "enable" to 1.02 us, while the swing ramps until 2.02 us and the
       chain bench's window runs to 2.52 us, so later peaks were missed: J at ff, -40 C 709 mV
       (657 quoted, peak at 1.23 us), D 694 mV (658), E and F at ss, 120 C 639 and 634 mV (580,
       581), wells tied two nodes away 1040 mV (706), and the 1,000-cycle ramp 460 to 694 mV
       where 259 to 397 mV was quoted over a tenth of its ramp.
     - medium
     - ``benches/study/chain_study.tcl`` ends the window 50 periods after the ramp and never
       before the chain bench's 252 periods, and ``run.sh`` prints each kind's peak time. The
       table in ``doc/stage_study.rst`` is rerun at the three CI corners with the changed
       figures marked. J stays the choice, the lowest enable figure among the candidates that
       keep the reach. Steady and output figures did not move.
     - partly covered: ``tests/study.test`` (window ends around the ramp and at the run's end,
       bad arguments, the log reader on stopped, garbled and missing logs, the worst kind in
       both orders). The study's runs are named in ``doc/stage_study.rst`` and are not run in CI.
   * - R-04
     - The figures quoted as the extracted chain hold pump_out's schematic, because pump_out is
       not drawn yet, so they overstate what is extracted.
     - low
     - Every row, document and pending reason that quotes the chain after extraction says that
       its five stages are extracted and its output stage is the schematic netlist.
     - not built yet: pump_out's layout (issue 12) removes the case.
   * - R-05
     - Eight of 30 planted bugs lived through the bench tests: in ``benches/chain.spice`` a high
       phase one edge too wide, node 4's capacitor against the wrong phase, node 5's against
       node 4, the native VDS maximum taken as a minimum; in ``benches/junctions.spice`` ``cta``
       and ``ctp`` of ``ps2dn_plain`` swapped and the sign of ``cta`` of ``pd2nw_plain`` flipped;
       in ``tests/bench_lib.sh`` a pass count going down ("-91 passed" and a pass) and ``need``
       dropping its first name.
     - medium
     - Stand-ins whose nodes ride their phases, with stage 4, then stage 5 leading the MIM
       margin and the first diode leading the native VDS, both phases read in each gap (0 V);
       the junction capacitances at 120 C against hand values (ngspice 45 scales ``cjo`` and
       ``cjsw`` from 27 C, not from ``tnom``); a suite in which nothing passed fails. The eight
       bugs are kept as patches in ``tests/faults/``.
     - covered: ``tests/core_phase.test.sh`` (``chain_phase`` until issue 12), ``tests/junctions.test.sh`` (the 120 C run),
       ``tests/bench_lib.test.sh``, and ``tests/planted.test.sh``, which applies each patch to a
       copy and checks that its case fails there and passes on the clean copy.
   * - R-06
     - ``tool/lib/size.tcl`` had grown to 910 lines in one namespace, and the comparator's,
       clock generator's and divider's sizing would have landed in it.
     - low
     - The sizing is split by what it sizes: ``size`` (driver, context, choices, grid, tables
       of figures), ``stages`` (switch and diode choice, stage capacitance and units, line step),
       ``output_stage`` and ``capacitors`` (MIM unit, output capacitor). No size and no printed
       line changed, but for R-09.
     - covered: ``tests/size.test`` under the new names, the rerun of the sizes and signoff's
       ``rebuilt`` check.
   * - R-07
     - ``make check-repeat`` compared the rerun of the sizes with ``design/vpp_pump.params`` and
       ``xschem/*.sch`` by its own loop of ``cmp``, which is signoff's ``rebuilt`` check written
       again.
     - low
     - ``make repeat`` writes the rerun into ``build/repeat/`` only, and two ``[[rebuilt]]``
       entries of ``signoff/vpp_pump.toml`` compare it with the committed files.
     - covered: signoff's ``rebuilt`` in ``make test``. A one-byte change to a copy's params, a
       changed schematic, an extra committed schematic and a missing rerun each failed it.
   * - R-08
     - ``make test-own`` ran its scripts and their ngspice runs one at a time: 334 s wall with
       318 s of CPU of the 618 s of ``make test`` on a clean clone of e17d4e2, so seven of eight
       cores sat idle.
     - low
     - ``tests/run_scripts.sh`` runs the scripts side by side and prints each one whole as it
       ends. The bench scripts start their runs at once and read their checks in order. Every
       ngspice and Magic run of the scripts holds one of ``JOBS`` lock-file slots (the core
       count unless set), and the tool's ngspice workers take ``JOBS`` as a ceiling.
     - covered: ``tests/bench_lib.test.sh`` (slots and runner), ``tests/ngspice.test``
       (``jobs_lowers_the_workers``). ``make test-own`` took 93 s wall and 594 s of CPU in
       ``.ci/run`` on a clean clone at commit 4be3d3c.
   * - R-09
     - ``stage_cap`` printed that the 45 uA rows cannot be met with one unit a stage whenever one
       unit was short, also when only the reach needed more than one unit.
     - low
     - ``stages::over_unit`` names the needs over one unit, the choice follows from it, and the
       message names the reach, the 45 uA rows or both.
     - covered: ``tests/size.test`` (``over_unit_*`` just past the unit,
       ``message_names_the_reach_alone``, ``message_names_the_45_uA_rows_alone``, and both, with
       either need the greater).
   * - O-01
     - The output stage's two native diodes dropped 0.8 to 0.9 V each (VSB near 5 V), so the
       chain of five extracted stages reached only 5.339 to 5.408 V open loop against the reach
       target of 5.53 V, and at 1.0 V supply about 4.1 V (schematic, tt) against the 5.28 V trip
       point. Their sources also left the native's VBS range above 5.5 V.
     - high
     - Both transfers of pump_out are switches gated by GA: MS6 (``nfet_g5v0d10v5``, selected
       p-well) onto node 6 and MO (``pfet_g5v0d10v5``) onto VPP. GA is tied to node 5 or to the
       boost node X, which a cross-coupled pair holds one boost above VPP, so both see about
       2 alpha VDD of drive and their boost capacitors see about two boosts, not VPP
       (``design/vpp_pump.tcl``, ``doc/pump_out.rst``). The tool models both drops as 2 I R_on.
     - covered: rows ``chain_reach`` and ``predict_vout`` on the extracted pump_core (open
       bench), ``tests/size.test`` and ``tests/predict.test`` (the drops by hand).
   * - O-02
     - The switched output stage gives the pump a second, low operating state, in which the top
       stages and the output stage lack each other's drive. From enable at 1.0 V supply the
       pump stays there (2.918 V open loop at tt, ``signoff sim signoff/vpp_pump.toml open
       --schematic --corner tt_27``); with one capacitor unit a stage it stays there at 1.2 V
       too (4.49 / 4.85 / 4.53 V at tt / ss 120 C / ff -40 C), and with 1 um start-up diodes
       4.20 V (schematic chain runs of the candidate output stage, not committed). On the
       schematic, started at 1.2 V and stepped to 1.0 V after 8 us, it stays high (5.52 to
       5.58 V, tt and ss 120 C), but the extracted pump_core, stepped the same way, falls back to
       the low state, under the trip (failing; loop-open probe reported in issue 26). From
       enable at 1.2 V the extracted pump_core is still in the low state, and rising, at the end
       of the 1500-period open run at all three CI corners: 4.899 / 5.364 / 4.926 V at tt /
       ss 120 C / ff -40 C against 7.022 / 7.024 / 6.900 V on the schematic (``.ci/run`` on a
       clean clone at commit 23c9d2a).
     - high
     - Two capacitor units a stage (``cap_units_min``) and start-up diodes twice MS's width
       (``out_start_ratio``) reach the high state from enable at 1.2 V at the three CI corners.
       Enable at 1.0 V and the extracted pump_core are not mended; the rows ``reach_low_supply``,
       ``chain_reach`` and ``predict_vout`` hold them open. RV-01 and RV-02 name the next
       changes (MO's own gate, boost capacitors sized for the load of GA and NW).
     - partly covered: ``reach_low_supply`` (open bench at 1.0 V) runs in CI and stands in
       ``signoff/pending``; the line bench, which starts in regulation, is not built yet.
   * - O-03
     - With the switched output stage V_oc rises from about 6.2 to 8.0 V, so each burst of
       pulse-skipping regulation dumps about three times the charge: at n_burst = 2 the ripple
       row needs 49 units of C_out, more than the block holds.
     - high
     - The phase plan lets a decision gate the other phase of the same cycle (estimate
       ``decision_gates_same_cycle`` 1, n_burst = 1), which clkgen must build without runt
       pulses; C_out stays 23 units.
     - partly covered: the tool's C_out step (``tests/predict.test``, ``ripple_reg_by_hand``);
       clkgen and the reg bench, which count the pulses a burst, are not built yet.
   * - O-04
     - Open loop, VPP climbs to about 7 V, where node 6's capacitor sees up to 6.1 V against the
       5.0 V of ``cap_mim_m3_1``; the block never runs there, because the regulator stops the
       clock at the trip point.
     - medium
     - The open bench judges the rating rows from enable while VPP is at most vout_max (5.6 V)
       and prints the whole run's margins beside them (``mim_margin_open_v`` and the others).
       The ``soa`` row of the reg bench judges regulation and sleep.
     - partly covered: the open bench's band window (``tests/core_rating.test.sh``, the band cases); the reg
       bench is not built yet.
   * - RV-01
     - One gate, GA, drives both MS6 and MO, so MO conducts from VPP back into node 6 whenever GA
       sits at node 5 with node 6 low: in the gap after PHI2 falls and through every skipped PHI1
       slot of regulation. The droop re-triggers the comparator, so PHI2 never skips.
     - high
     - Not mended in issue 12. MO gets a gate of its own, pulled to node 5 only while Y is boosted
       and held at the higher of VPP and X otherwise (a local inverter on Y); GA then drives MS6
       alone. The open bench clocks without skips, so its figures stand.
     - not built yet: the reg bench, which must print the charge that flows back through VPP and
       the pulses of each phase. Reviewer's probe rg_tt2 (tt, ideal comparator at 5.28 V): 152.8 pC
       back against 183.7 pC forward from 10 to 13 us.
   * - RV-02
     - At 45 uA the pump falls into the low state of O-02, from enable and after a 10 to 45 uA
       step, and in regulation X rises only 0.56 to 0.7 V above VPP, because its charge is shared
       with GA and NW, so MS6 sees 1.2 to 1.4 V of drive rather than about 2 VDD.
     - high
     - Not mended in issue 12. After RV-01, CX and CY are sized for a full swing against the load
       of GA and NW, and the 45 uA case is simulated before the stage capacitance is trusted.
     - not built yet: the heavy bench and the load45 rows. Reviewer's probes h45_tt (3.35 V at 15
       us) and st45_tt.
   * - RV-03
     - The settle row (6 us) fails at every corner in the reviewer's regulation probes: 7.80 / 7.90
       / 6.93 us at tt / ss 120 C / ff -40 C with a 2 us soft start, with 81 pC of 419 pC flowing
       back in the first 10 us at tt.
     - high
     - Not mended in issue 12; follows RV-01 and the soft start of clkgen (issue 20).
     - not built yet: the reg bench (row settle).
   * - RV-04
     - Junctions are forward-biased past 300 mV in regulation, at start-up and in sleep: X falls
       0.43 to 0.49 V below VPP (n+ in the p-well tied to VPP) at each PHI1 fall; Y rises 0.48 to
       0.53 V above NW at each PHI2 rise, because the 1 um selectors lag; X and MO's drain rise
       0.45 to 0.48 V above NW at start-up; PW rises 0.34 V above VPP (MDO's n+) in sleep.
     - high
     - Not mended in issue 12. Candidates: the boost pair's p-well selected to the lower of X and
       Y, a reservoir on NW with wider selectors, and MDO's well selected against VPP.
     - partly covered: the open and start benches print the x6 terms of each junction kind (rows
       chain_body_fwd and start_body_fwd, in signoff/pending); regulation and sleep wait for the
       reg bench.
   * - RV-05
     - Ratings are exceeded in regulation with VPP at most 5.6 V: stage 5's native reaches VBS
       -5.77 to -6.14 V, and node 6's capacitor 5.01 to 5.23 V, at start-up and after load steps.
     - high
     - Not mended in issue 12; stage 5's native becomes an isolated device like pump_out's MD, and
       node 6's capacitor a series pair (unbuilt:cell:pump_stage_top).
     - partly covered: chain_native_rating and chain_mim_rating on the open bench's start-up
       window; the soa row of the reg bench is not built yet.
   * - RV-06
     - Judging the open-loop ratings only while VPP is at most 5.6 V (O-04) screens start-up but
       sees nothing of regulation, steps, sleep or re-enable, where RV-04 and RV-05 arise.
     - medium
     - The band window is a start-up screen only and is never taken as evidence for the soa row;
       the whole run's margins are printed as a loss-of-regulation case.
     - partly covered: the open bench's *_open_v figures; the soa row waits for the reg bench.
   * - RV-07
     - n_burst = 1 as written asks the decision taken after a transfer to gate the very next phase
       within the 0.2 ns gap, which cannot be built at ss 120 C without runts. Built with one
       enable flop a phase, clocked by the other phase, the decision comes one phase later and the
       comparator must decide at 200 MHz.
     - medium
     - clkgen (issue 20) specifies the sampling edge (the rising edge of the preceding phase), one
       enable flop a phase, and the comparator's power at 200 MHz; the ripple model takes t_delay
       of T/2 to 1.5 T.
     - not built yet: the clk bench's shortest-pulse case over decision changes, and a regulation
       run at ss with the comparator's delay.
   * - RV-08
     - The ripple model (n_burst bursts of C (V_oc - V_reg)/N) misses the reviewer's regulation
       probes by -4 to -74 %, because back-flow (RV-01) and decision timing (RV-07) set the ripple.
     - medium
     - The ripple model is derived again from the simulated charge a burst once RV-01 and RV-07 are
       settled, and C_out is checked against simulation.
     - not built yet: row predict_ripple on the reg bench.
   * - RV-09
     - A 10 uA sink that draws from t = 0 holds VPP negative before enable, so every junction on
       VPP conducts at t = 0 for a reason that is not in the circuit.
     - low
     - The open and start benches start their sink at 1 us (1.01 us at full current), after the
       clocks; the reg bench must do the same or clamp it at 0 V.
     - covered for the open and start benches (their sink's pwl); the reg bench is not built yet.
   * - F-01
     - The floorplan holds 21 of the 23 C_out units inside 295 x 148 um; pump_core's generator
       draws the other 2 in a row below the block, so that pump_core matches its schematic.
     - high
     - Not mended in issue 12. Candidates (doc/floorplan.rst): fewer units once the ripple model is
       redone (RV-08), the plates 1.14 um over the guard ring on the right edge (22 units), or
       stacked MIM.
     - partly covered: pump_core's generator prints the count inside the block
       (tests/run_magic.test.sh); the block rows width and height wait for vpp_pump's layout.
