# Design review table

One row for each finding of the plan's design review (DR-01 to DR-14, in `design-review.md` of
the project's shared folder), naming the test or run that covers it now, or "not built yet" with
the issue that will build it. Issue numbers are those of the project's issue list. A row says
"covered" only where the named test runs in CI on every landing.

| id | finding, in brief | covered by | state |
|---|---|---|---|
| DR-01 | a divider footer open in sleep puts VPP on the comparator's 1.8 V gates | `reg` bench (`soa` row over enable, regulation and sleep); the SOA check's tests | not built yet: the divider, `reg` and the SOA check come with the block's later issues; `vpp_pump:spec:soa` stays pending |
| DR-02 | two transfers per burst: a one-pulse ripple model misses | the tool's ripple tests (issue 3); `reg` (`ripple`, `predict_ripple`) | not built yet (issue 3; `reg` later) |
| DR-03 | the output stage's native device has about 0.7 V of threshold at 5 V body bias | device-table tests (issue 4); the output stage's drive (issue 5); `open` bench (`predict_vout`) | not built yet. The transfer switch of `pump_stage` is a deep-n-well NMOS with its p-well at the previous node, so the stage itself has no body effect: the `stage` bench prints MS's gate drive at the end of the transfer (`vgs_on_v`, about 2.4 V) |
| DR-04 | a footer's weak drive moves the trip; READY on a stale FB | `reg` (`t_ready_us`); a clkgen bench | not built yet (divider and clkgen issues, not filed yet) |
| DR-05 | apt's EDA tools are other versions | `.ci/run` checks ngspice 45, xschem 3.4, Magic 8.3 and netgen on PATH, fails with a clear message, installs none of them | covered (this issue). The repeatability check is issue 5 |
| DR-06 | the divider fault could not be judged; a fault row before its target passes | signoff's faults check on every `[[fault]]`; each entry lands only when its target passes | covered for `shorted_pump_cap` (lvs); the divider fault is not built yet |
| DR-07 | a layout check passes when it cannot run (`magic -dnull` exits 0 after an error) | `layout/run_magic.sh` fails unless the generator's last line is `layout: DONE CELL`, and `layout/pump_stage.tcl` exits 1 on any error; `tests/run_magic.test.sh` (Tcl error, no success line, another cell's line, missing generator, missing, incomplete and garbled parameter file, the generator's own exit status) | covered for the generators; the ring check is not built yet (guard-ring issue) |
| DR-08 | a regulation point high in the band breaks `trip_mc` at the mismatch tail | the design check (issue 3); `trip` bench (`trip_mc`) | not built yet |
| DR-09 | the fifteen-corner specification and its tables are read wrongly | spec-reader tests (issue 3); table lookups that refuse a corner outside the tables (issue 4) | not built yet |
| DR-10 | CI cannot finish in 60 minutes on 2 cores | every stage of `make test` prints its wall and CPU time; budget 20 minutes on 8 cores | timing printed from this issue on; the long benches are not built yet |
| DR-11 | comparator and divider losses hold efficiency near 60 % | the tool's loss budget (issue 3); `reg` (`efficiency`, stretch) | not built yet |
| DR-12 | the fifteen-corner run and the study do not fit one issue | the study takes its extracted half from the pvt run | not built yet |
| DR-13 | one bench run reaches 2 GB if it saves everything | decks save only the nets they measure: `stage` saves four nets and two source currents, `start` thirteen nets | covered for `stage`; the long benches are not built yet |
| DR-14 | the divider's poly length was under-estimated by 2.7 times | the tool's divider sizing test | not built yet |

The second review's cases (issue 7) are in `doc/design_review.rst`.
