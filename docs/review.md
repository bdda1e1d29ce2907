# Design review table

One row for each finding of the plan's design review (DR-01 to DR-14, in `design-review.md` of
the project's shared folder), naming the test or run that covers it now, or "not built yet" with
the issue that will build it. Issue numbers are those of the project's issue list. A row says
"covered" only where the named test runs in CI on every landing.

| id | finding, in brief | covered by | state |
|---|---|---|---|
| DR-01 | a divider footer open in sleep puts VPP on the comparator's 1.8 V gates | `reg` bench (`soa` row over enable, regulation and sleep); the SOA check's tests | not built yet: the divider, `reg` and the SOA check come with the block's later issues; `vpp_pump:spec:soa` stays pending |
| DR-02 | two transfers per burst: a one-pulse ripple model misses | `tests/dickson.test` (`ripple_two_transfers_into_15pf_is_56mv`, `c_total_for_50mv_is_20p8pf`, `n_burst_is_two_with_the_pipeline`); `pumpsize predict` prints `n_burst` and `ripple_reg` from the phase plan; `reg` (`ripple`, `predict_ripple`) | the model covered (issue 3); `pumpsize size` sizes pump_core's output capacitor with n_burst from the phase plan at its worst corner (issue 5, `tests/size.test`); `reg` not built yet |
| DR-03 | the output stage's native device has about 0.7 V of threshold at 5 V body bias | the device tables (`make tables`, issue 4): `native_drop.tsv` of every corner, the drop against source-body bias 0 to 6 V; `tests/devices.test` (the drop at 5 V and 10 uA, W/L 8/1, against a direct `.op` of `design/native_drop.spice` within 1 %: 0.904 V at tt_27); `tests/dickson.test` (`v_oc_last_stage_drop_0p9_gives_6p0`); `pumpsize predict` takes V_last per corner (`tests/predict.test` `v_oc_by_hand`); the output stage (`pump_out`, issue 5): two native diodes sized for 45 uA at 5 uA/um, their drops taken from the table at their source-body bias in `pumpsize size` and `predict`; `open` bench (`predict_vout`) | the tables, the model and the output stage's sizing covered; the `open` bench not built yet (the chain bench stands in on the schematic: `make report-schematic`). The transfer switch of `pump_stage` is a deep-n-well NMOS with its p-well at the previous node, so the stage itself has no body effect: `switch_ron.tsv` shows Ron.W 2848 Ohm.um at VSB 0 against 4370 at 5 V (tt_27, VGS 2.4 V), and the `stage` bench prints MS's gate drive (`vgs_on_v`, about 2.4 V) |
| DR-04 | a footer's weak drive moves the trip; READY on a stale FB | `reg` (`t_ready_us`); a clkgen bench | not built yet (divider and clkgen issues, not filed yet) |
| DR-05 | apt's EDA tools are other versions | `.ci/run` checks ngspice 45, xschem 3.4, Magic 8.3 and netgen on PATH, fails with a clear message, installs none of them; `make check-repeat` in CI reruns `pumpsize size` and the schematic writer into build/repeat and fails on any byte that differs from the committed `design/vpp_pump.params` and `xschem/*.sch`; every dimension is rounded up to the 5 nm grid (`tests/size.test`) | covered (issues 2 and 5) |
| DR-06 | the divider fault could not be judged; a fault row before its target passes | signoff's faults check on every `[[fault]]`; each entry lands only when its target passes | covered for `shorted_pump_cap` (lvs) and `worst_corner_swapped` (the corner tests alone); the divider fault is not built yet |
| DR-07 | a layout check passes when it cannot run (`magic -dnull` exits 0 after an error) | `layout/run_magic.sh` fails unless the generator's last line is `layout: DONE CELL`, and `layout/pump_stage.tcl` exits 1 on any error; `tests/run_magic.test.sh` (Tcl error, no success line, another cell's line, missing generator, missing, incomplete and garbled parameter file, the generator's own exit status) | covered for the generators; the ring check is not built yet (guard-ring issue). The tool's tests run through `tests/all.tcl`, which fails on a file that crashes or prints no totals line |
| DR-08 | a regulation point high in the band breaks `trip_mc` at the mismatch tail | the design check, `make check-design` in CI: 2.2 sigma of the trip + ripple + one late transfer within the trip's room to the nearer band edge, at the worst corner; `tests/check.test` (a budget just over and just under the room, the pump just short of and just past the trip, the committed design passes, a trip moved above the band fails); `trip` bench (`trip_mc`) | the check covered (issue 3); the `trip` bench not built yet |
| DR-09 | the fifteen-corner specification and its tables are read wrongly | `tests/spec.test` (`pvt_gives_fifteen_corners_and_fifteen_rows`, `pvt_alone_through_tomllib_gives_twelve_corners_no_rows`, duplicate corners, a row without a bound, `nokit`, garbled TOML and JSON); `make tables PVT=1` builds tables for all fifteen corners; `tests/gmid.test` and `tests/devices.test` (a request just outside each table edge, a corner not built, a missing or truncated table: each an error, never a clamp or a neighbour's value); `tests/predict.test` (`corner_without_estimate_fails`) | covered (issues 3 and 4) |
| DR-10 | CI cannot finish in 60 minutes on 2 cores | every stage of `make test` prints its wall and CPU time; budget 20 minutes on 8 cores | timing printed from issue 2 on; the long benches are not built yet |
| DR-11 | comparator and divider losses hold efficiency near 60 % | `tests/dickson.test` (`efficiency_dr11_is_59p5pct`, `eff_ceiling_at_5p3v_is_73p6pct`); `pumpsize predict` budgets each loss (divider, comparator, clock drivers and bottom plates at the pumping duty); `reg` (`efficiency`, stretch) | the loss budget covered (issue 3); `reg` not built yet |
| DR-12 | the fifteen-corner run and the study do not fit one issue | the study takes its extracted half from the pvt run | not built yet |
| DR-13 | one bench run reaches 2 GB if it saves everything | decks save only the nets they measure: `stage` saves four nets and two source currents, `start` thirteen nets | covered for `stage`; the long benches are not built yet |
| DR-14 | the divider's poly length was under-estimated by 2.7 times | the tool's divider sizing test | not built yet |

The second review's cases (issue 7) are in `doc/design_review.rst`.
