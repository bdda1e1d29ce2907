# wimble-pump

`vpp_pump` is the regulated 5.5 V write supply of a small embedded non-volatile memory on the
1.2 V rail of a sky130 microcontroller tile. It has five Wu–Chang charge-pump stages with
dynamic charge-transfer switches, a resistive divider, a double-tail dynamic comparator against
0.6 V and a non-overlapping two-phase clock of up to 100 MHz. Its specification is
`signoff/vpp_pump.limits.toml`, which is locked.

`pumpsize` is the sizing tool in Tcl that sizes the block. It reads the specification table,
the pump equations and gm/ID tables that it sweeps itself in ngspice, and writes every size into
`design/vpp_pump.params`. The xschem schematics get their sizes from that file through xschem's
Tcl interface, and the Magic layout generators read the same file, so LVS proves that the two
views agree. The sizes are regenerated from the recorded inputs on every landing.

Built so far:

| part | state |
|---|---|
| `pump_stage` | one charge-transfer stage with selected wells and two MIM units, from schematic to layout to sign-off after extraction (`doc/pump_stage.rst`, chosen by the study in `doc/stage_study.rst`) |
| `pump_out` | the output stage: MS6 onto node 6 and the PMOS MO onto VPP, both gated by GA, which a pass pair ties to node 5 or to the boost node X; X and Y are held one boost above VPP by a cross-coupled pair (MO in `mo_nf` fingers); from schematic to layout with selected wells (`doc/pump_out.rst`). MO conducts back from VPP in the gaps and in skipped cycles (review finding RV-01, `doc/design_review.rst`), so regulation waits for its own gate |
| `pump_core` | five stages, the output stage and the output capacitor C_out, from schematic to layout round one clock channel; C_out is drawn unit by unit from the parameter file in both views, 21 of its 23 units inside the block and 2 below it (`doc/floorplan.rst`) |
| `benches/stage.spice` | the stage in steady state, run by signoff |
| `benches/open.predictions` | the tool's predicted open-loop output and ripple at each CI corner's own supply and at 1.0 V, which `benches/open_post.tcl` compares with each run of the open bench |
| `benches/open.spice` | pump_core from enable, loop open, with the well junctions as diodes (`benches/junctions.spice`): the open-loop output and ripple, the worst forward bias of each kind of junction in steady state, and the margin of each device kind to its ratings while VPP is at most vout_max (and over the whole run), run by signoff at the CI corners and at 1.0 V, and by `pumpsize simulate` |
| `benches/start.spice` | pump_core from enable through the ramp of the clock swing and 50 periods more: the worst forward bias of each kind of junction and the output reached, run by signoff |
| device tables | gm/ID of nfet_01v8_lvt and pfet_01v8_lvt, the native diode's drop, the switches' on-resistance, the MIM's density, mismatch of the comparator pair and the divider's resistors |
| `pumpsize` | specification reader, worst corner, pump equations with the charge each stage returns, predictions, design check, sizing of the pump (`doc/sizing.rst`), the kit's device ratings and the parts they force stage by stage, prediction beside simulation |

## The two commands

    make          # the main job: the specification as JSON, the device tables, netlists (xschem),
                  # layouts (Magic), the stage bench on the schematic at tt, the tool's
                  # predictions at tt and the prediction-beside-simulation table
    make test     # what CI runs: all of the above from source, our own tests, then signoff run, whole

`.ci/run` checks the tools, installs what the project imports, runs `make test` and prints
`signoff/pending`. It passes with an empty HOME.

`make test-own` runs the project's own test scripts side by side (`tests/run_scripts.sh`) and
prints each one whole when it ends. Every ngspice and Magic run of the scripts holds one of
`JOBS` slots, the core count unless you set it, so on a shared machine you can run
`JOBS=3 make test`. You add a script with one `OWN_TESTS +=` line in the Makefile.

## Tools the project needs

You need these on PATH. The project does not install them, because Debian's packages are other
versions or missing (Debian has ngspice 44 and no Magic):

| tool | version |
|---|---|
| ngspice | 45 |
| xschem | 3.4 |
| Magic | 8.3 |
| netgen | 1.5 |
| sky130A | under `PDK_ROOT` (default /opt/pdk) |
| `signoff` | the project's sign-off command |

`.ci/run` installs `make`, `tclsh` 8.6 with tcllib and Python 3.11 (for `tomllib`) from apt
where they are missing.

`signoff` is the project's sign-off. It runs DRC (the kit's KLayout deck and Magic's full
rules), LVS in netgen with device sizes, RC extraction, the benches on the extracted netlists at
the specification's corners, the planted faults and the lock. `make signoff` runs
`signoff run signoff/vpp_pump.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`.

## Using the tool

    tclsh tool/pumpsize.tcl predict  --spec signoff/vpp_pump.limits.toml --corner tt_27
    tclsh tool/pumpsize.tcl check    --spec signoff/vpp_pump.limits.toml
    tclsh tool/pumpsize.tcl size     --spec signoff/vpp_pump.toml --tables build/tables --out FILE.params
    tclsh tool/pumpsize.tcl simulate --spec signoff/vpp_pump.toml --out FILE.csv
    tclsh tool/pumpsize.tcl report   --spec signoff/vpp_pump.limits.toml --simulated FILE.csv [--pending signoff/pending]
    tclsh tool/pumpsize.tcl ratings  --spec signoff/vpp_pump.toml --out FILE.spice
    tclsh tool/pumpsize.tcl open-predictions --spec signoff/vpp_pump.toml --out FILE
    tclsh tool/pumpsize.tcl extracted --spec signoff/vpp_pump.toml --runs build/signoff/vpp_pump/spec --out FILE.csv

`make tables` sweeps the device tables at the three CI corners into `build/tables/CORNER/`, and
`make tables PVT=1` at all fifteen. Each ngspice run has one thread and its own folder, and four
run at once.

`make size` sizes the pump and writes `design/vpp_pump.params`, the sizes in `xschem/*.sch` and
`benches/open.predictions`. `make repeat`, which CI runs, sizes again into `build/repeat`, and
signoff's `rebuilt` check fails on any difference between the rerun and
`design/vpp_pump.params`, `xschem/*.sch` or `benches/open.predictions` (the `[[rebuilt]]`
entries of `signoff/vpp_pump.toml`). The committed sizes are therefore the ones that
the recorded inputs give. `make signoff` makes the rerun first. Your choices and estimates go
into `design/vpp_pump.tcl`, each with its reason, and the kit's figures are in
`tool/kits/sky130.tcl`. An override of a computed size also goes into `design/vpp_pump.tcl`, with
its reason, and the tool prints it.

The output capacitor's bottom plates go to VDD or the units form series pairs from VPP to VSS
(`cout_plate` of pump_core), whichever keeps a unit within the MIM's rating of
`tool/kits/sky130.tcl` in the least area, and `pumpsize size` prints the figures behind the
choice. The schematic writer draws pump_core's C_out as one cap_mim_m3_1 instance a unit (CO1,
CO2 and so on), never with `m=` or `MF`, so the count follows `cout_units`, and it refuses a count
that it cannot draw.

The schematic writer gives every MOS its source and drain junctions as extraction finds them:
`ad`, `as`, `pd` and `ps` from the kit generator's diffusion extent past the gate
(`sd_extent_um` in `tool/kits/sky130.tcl`, 0.29 um), which the layout generator checks on the
drawn devices, and `nrd` and `nrs` at the models' own 0.14/W (`sd_squares_um`). The schematic and
the extracted netlist therefore differ only by wiring and well geometry.

A device's rating is judged in the model's own frame: the source of an NMOS is the lower of its
two channel terminals and that of a PMOS the higher, whichever way the device conducts, and VGS
and VBS are taken against it (`tool/kits/sky130.tcl`, with the kit pages it follows).

The benches include files by `$ROOT/...`, which signoff and `pumpsize simulate` replace with the
project's root: the well junction models (`benches/junctions.spice`), the well areas that the
layout generators write (`build/layout/pump_stage.wells.spice` and
`build/layout/pump_out.wells.spice`), and the device ratings with the top of VPP's regulated band
(`pumpsize ratings`, from `tool/kits/sky130.tcl` and the row `vout_max`), which
`make bench-params` writes into `build/bench/`.

`make report-schematic` runs the stage and open benches on the schematic netlists at the CI
corners and prints each prediction beside its simulated figure and the error
(`build/report/schematic.md`). `report` reads a CSV whose header is `name,corner,view,value`.
Each error is judged against a row of the specification: `predict_ripple` (20 %) for the ripple,
and `predict_vout` (20 %) for the output and for the stage drop, which is a term of it. A miss must have a `miss:report:FIGURE_CORNER` row in the pending list (the extracted view
adds `_extracted`), and `report` exits 1 on a miss without a row and on a row whose miss has gone
or whose figure and corner the table does not hold.

`make report-extracted`, which `make test` runs after signoff, does the same for the extracted
view. It reads the open bench's `vout_open` and `ripple_open_mv` from signoff's run logs
(`build/signoff/vpp_pump/spec/open/CORNER/run.log`) at the three CI corners, writes them into
`build/report/extracted.csv` and reports them into `build/report/extracted.md`. A missing folder,
log or figure fails.

## Where things are

| folder | contents |
|---|---|
| `design/` | `vpp_pump.tcl` (the designer's choices, with reasons), `vpp_pump.params` (every size, generated by `make size`) |
| `xschem/` | schematics and symbols; `xschemrc` adds this folder to the kit's library path |
| `layout/` | Magic Tcl generators, one a cell, reading the parameter file, and `draw.tcl`, the procedures they share; `run_magic.sh` fails unless a generator ends with `layout: DONE CELL` |
| `tool/` | `pumpsize.tcl` (the command line), `lib/*.tcl` (one namespace a file), `kits/`, `toml2json.py` |
| `benches/` | ngspice decks, the well junction models, and `study/` (the candidate stages of `doc/stage_study.rst` and the scripts that run them) |
| `signoff/` | `vpp_pump.toml` (the configuration), the locked limits files, `pending` (what is not met, a row each) |
| `tests/` | the project's own tests (`all.tcl` runs the tcltest files and honours the `miss:test:` rows of `signoff/pending`); `cases/` holds the inputs written for them and `faults/` the deliberate test bug patches; files from elsewhere will go in `fixtures/`, and there are none yet |
| `doc/` | `design_review.rst` (the design review table), `pump_stage.rst` (the stage's sizes and measured figures), `pump_out.rst` (the output stage's layout and its figures), `stage_study.rst` (the candidate stages on the five-stage chain, and the choice), `sizing.rst` (what `make size` chose, and the predictions beside simulation), `floorplan.rst` (the block's boxes, the guard ring and pump_core's placement) |
| `build/` | everything made; ignored by git |
