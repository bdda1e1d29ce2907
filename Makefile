# wimble-pump views and tests
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK ?= sky130A
SHELL := /bin/bash

# List the cells of each view
NETLIST_CELLS := pump_stage pump_out pump_core
LAYOUT_CELLS  := pump_stage
LAYOUT_CELLS  += pump_out pump_core
NETLISTS := $(NETLIST_CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(LAYOUT_CELLS:%=build/layout/%.gds)
# Make HOME/.xschem and keep undo in memory, because xschem runs side by side can exit 1
# without a netlist otherwise.
XSCHEM   := mkdir -p $$HOME/.xschem && xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all spec tables size open-predictions report-schematic report-extracted schematics netlists layout bench-params bench-stage predict check-design repeat signoff test test-own test-tool clean
LIMITS   := $(wildcard signoff/*.limits.toml)
SPECS    := $(LIMITS:signoff/%.limits.toml=build/spec/%.json)
all: spec tables netlists layout bench-stage predict report-schematic

# Convert the specification to JSON
spec: $(SPECS)
build/spec/%.json: signoff/%.limits.toml tool/toml2json.py
	@mkdir -p build/spec
	python3 tool/toml2json.py $< $@

# Sweep the device tables (PVT=1 for all fifteen corners)
TABLE_SPEC := build/spec/$(if $(PVT),vpp_pump_pvt,vpp_pump).json
tables: spec
	tclsh tool/tables.tcl --spec $(TABLE_SPEC) --out build/tables

# Predict at tt and check the design
predict: spec
	tclsh tool/pumpsize.tcl predict --spec build/spec/vpp_pump.json --corner tt_27
check-design: spec
	tclsh tool/pumpsize.tcl check --spec build/spec/vpp_pump.json

# Write the sizes into the schematics
schematics:
	tclsh tool/write_schematics.tcl design/vpp_pump.params xschem

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "netlists: xschem wrote no $@" >&2; exit 1; }

# pump_core's netlist holds the subcircuits of the cells it instantiates
build/netlist/pump_core.spice: xschem/pump_stage.sch xschem/pump_stage.sym xschem/pump_out.sch xschem/pump_out.sym

# Size again into build/repeat
# signoff's rebuilt check compares the rerun with the committed sizes. REPEAT_SIZE can be replaced
# by any command that writes $(REPEAT)/vpp_pump.params.
REPEAT      := build/repeat
REPEAT_SIZE ?= tclsh tool/pumpsize.tcl size --spec signoff/vpp_pump.toml --tables build/tables --out $(REPEAT)/vpp_pump.params
OPEN_PREDICTIONS := tclsh tool/pumpsize.tcl open-predictions --spec signoff/vpp_pump.toml --tables build/tables

# Size the pump and write both views' sizes and the open bench's predictions
size: spec tables
	tclsh tool/pumpsize.tcl size --spec signoff/vpp_pump.toml --tables build/tables --out design/vpp_pump.params
	tclsh tool/write_schematics.tcl design/vpp_pump.params xschem
	$(OPEN_PREDICTIONS) --out benches/open.predictions

# Write the open bench's predictions from the committed sizes
open-predictions: spec tables
	$(OPEN_PREDICTIONS) --out benches/open.predictions

# Report predictions beside the schematic benches
report-schematic: spec tables netlists layout bench-params
	@mkdir -p build/report
	tclsh tool/pumpsize.tcl simulate --spec signoff/vpp_pump.toml --out build/report/schematic.csv --runs build/report/runs
	set -o pipefail; tclsh tool/pumpsize.tcl report --spec signoff/vpp_pump.toml --simulated build/report/schematic.csv --pending signoff/pending | tee build/report/schematic.md

# Report predictions beside the extracted benches of signoff's run
# signoff run must have run the open bench first. Its figures are read from its run logs.
SIGNOFF_RUNS := build/signoff/vpp_pump/spec
report-extracted: spec tables
	@mkdir -p build/report
	tclsh tool/pumpsize.tcl extracted --spec signoff/vpp_pump.toml --runs $(SIGNOFF_RUNS) --out build/report/extracted.csv
	set -o pipefail; tclsh tool/pumpsize.tcl report --spec signoff/vpp_pump.toml --simulated build/report/extracted.csv --pending signoff/pending | tee build/report/extracted.md

repeat:
	@rm -rf $(REPEAT) && mkdir -p $(REPEAT)
	$(REPEAT_SIZE)
	tclsh tool/write_schematics.tcl $(REPEAT)/vpp_pump.params $(REPEAT)/xschem
	$(OPEN_PREDICTIONS) --out $(REPEAT)/open.predictions

layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/run_magic.sh design/vpp_pump.params tool/kits/sky130.tcl
	layout/run_magic.sh $< $*
build/layout/pump_core.gds: build/layout/pump_stage.gds build/layout/pump_out.gds

# Write the device ratings for the benches
bench-params:
	@mkdir -p build/bench
	tclsh tool/pumpsize.tcl ratings --spec signoff/vpp_pump.toml --out build/bench/ratings.spice

# Run the stage bench on the schematic at tt
bench-stage: netlists layout bench-params
	signoff sim signoff/vpp_pump.toml stage --schematic --corner tt_27

signoff: repeat netlists layout bench-params
	signoff run signoff/vpp_pump.toml

# Run the project's own tests side by side
# JOBS slots (the core count unless set) are shared by every simulator and tool run of the
# scripts (tests/run_scripts.sh). A script is added with one line.
JOBS ?= $(shell nproc)
export JOBS
OWN_TESTS := tests/all.tcl
OWN_TESTS += tests/core_bench.test.sh
OWN_TESTS += tests/core_rating.test.sh
OWN_TESTS += tests/stage_bench.test.sh
OWN_TESTS += tests/planted.test.sh
OWN_TESTS += tests/core_phase.test.sh
OWN_TESTS += tests/stage_cap.test.sh
OWN_TESTS += tests/junctions.test.sh
OWN_TESTS += tests/run_magic.test.sh
OWN_TESTS += tests/bench_lib.test.sh
OWN_TESTS += tests/junction_area.test.sh
OWN_TESTS += tests/native_rating.test.sh
test-own: spec netlists layout
	tests/run_scripts.sh $(OWN_TESTS)
test-tool: spec
	tclsh tests/all.tcl

# Run every stage and print its time
test:
	@set -e; for t in spec tables repeat netlists layout test-own check-design report-schematic signoff report-extracted; do \
	    TIMEFORMAT="stage $$t: %R s wall, %U s user + %S s sys CPU"; \
	    time $(MAKE) --no-print-directory $$t; done

clean:
	rm -rf build
