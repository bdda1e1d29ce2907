# wimble-pump

`vpp_pump` is the regulated 5.5 V write supply of a small embedded non-volatile memory on the
1.2 V rail of a sky130 microcontroller tile: five Wu–Chang charge-pump stages with dynamic
charge-transfer switches, a resistive divider, a double-tail dynamic comparator against 0.6 V
and a non-overlapping two-phase clock of up to 100 MHz. `pumpsize`, a sizing tool in Tcl,
will turn the specification table, the pump equations and gm/ID tables it sweeps itself into
the sizes that both the xschem schematics and the Magic layout generators read
(`design/vpp_pump.params`). The plan is `architecture` in the project's shared folder; the
specification is `signoff/vpp_pump.limits.toml` (locked).

Built so far: the frame; the first cell, `pump_stage` (one charge-transfer stage), from
schematic to layout to sign-off after extraction, with its benches `benches/stage.spice` and
`benches/start.spice`; the tool's foundation: the specification reader, the worst-corner
selection, the pump equations, predictions and the design check; the sizing of the pump
(device choice, stage and output capacitance, switches and the output stage `pump_out`) with
the sizes written into the schematics; and the tool's own device
tables (`make tables`, `make tables PVT=1` for all fifteen corners): gm/ID of nfet_01v8_lvt and
pfet_01v8_lvt, the native diode's drop, the switches' on-resistance, the MIM's density and the
mismatch of the comparator pair and the divider's resistors, swept in ngspice by
`tool/lib/ngspice.tcl` (one thread a run, four runs at once) into `build/tables/CORNER/`.

    tclsh tool/pumpsize.tcl predict  --spec signoff/vpp_pump.limits.toml --corner tt_27
    tclsh tool/pumpsize.tcl check    --spec signoff/vpp_pump.limits.toml
    tclsh tool/pumpsize.tcl size     --spec signoff/vpp_pump.toml --tables build/tables --out FILE.params
    tclsh tool/pumpsize.tcl simulate --spec signoff/vpp_pump.toml --out FILE.csv
    tclsh tool/pumpsize.tcl report   --spec signoff/vpp_pump.limits.toml --simulated FILE.csv

`make size` sizes the pump from the specification, the tables and the choices and writes
`design/vpp_pump.params` and, through xschem's Tcl interface, the sizes in `xschem/*.sch`
(`tool/write_schematics.tcl`); `make check-repeat` (in CI) reruns both into build/repeat and
fails on any difference, so the committed sizes are the ones the recorded inputs give.
`make report-schematic` runs the stage and chain benches on the schematic netlists at the CI
corners and prints each prediction beside its simulated figure (build/report/schematic.md).

`report` takes a CSV with the header `name,corner,view,value` and prints each simulated figure
beside its prediction and the error. The tool's inputs are recorded: the designer's choices and
estimates in `design/vpp_pump.tcl` (each with its source), the sizes in `design/vpp_pump.params`
and the kit's figures in `tool/kits/sky130.tcl`.

## The two commands

    make          # the main job: the specification as JSON, the device tables, netlists (xschem),
                  # layouts (Magic), the stage bench on the schematic at tt, the tool's
                  # predictions at tt and the prediction-beside-simulation table
    make test     # what CI runs: all of the above from source, our own tests, then signoff run, whole

`.ci/run` checks the tools, installs what the project imports, runs `make test` and prints
`signoff/pending`. It passes with an empty HOME.

## Tools the project needs
On PATH, not installed by the project (Debian's packages are older or missing, design review
DR-05): ngspice 45, xschem 3.4, Magic 8.3, netgen, and the sky130A kit under `PDK_ROOT`
(default /opt/pdk). Also `tclsh` 8.6 with tcllib, Python 3.11 and GNU make.

`signoff` is the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS
in netgen with device sizes, RC extraction, the benches on the extracted netlists at the
specification's corners, the planted faults and the lock. `make signoff` runs
`signoff run signoff/vpp_pump.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Where things are

| folder | what |
|---|---|
| `design/` | `vpp_pump.tcl` (the designer's choices, with reasons), `vpp_pump.params` (every size) |
| `xschem/` | schematics and symbols; `xschemrc` adds this folder to the kit's library path |
| `layout/` | Magic Tcl generators, one a cell, reading the params; `run_magic.sh` fails unless a generator ends with `layout: DONE CELL` |
| `tool/` | `pumpsize.tcl` (the command line), `lib/*.tcl` (one namespace a file), `kits/`, `toml2json.py` |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | `vpp_pump.toml` (our configuration), the locked limits files, `pending` (what is not met, one row each) |
| `tests/` | our own tests (`all.tcl` runs the tcltest files and honours the `miss:test:` rows of `signoff/pending`); `cases/` inputs we wrote, `fixtures/` files from elsewhere, `faults/` deliberate test bug patches |
| `docs/` | `review.md` (the first design review's findings and what covers each), `pump_stage.md` (the stage's size and bench figures, with their run) |
| `doc/` | `design_review.rst` (cases of the second review of the plan that held) |
| `build/` | everything made; ignored by git |
