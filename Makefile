# wimble-pump: a target per view. `make` is the main job, `make test` what CI runs.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK ?= sky130A
SHELL := /bin/bash

CELLS    := pump_stage
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/layout/%.gds)
# xschem runs side by side need a .xschem folder in HOME (DR: xschem in parallel)
XSCHEM   := mkdir -p $$HOME/.xschem && xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all spec tables netlists layout bench-stage predict check-design signoff test test-own test-tool clean
LIMITS   := $(wildcard signoff/*.limits.toml)
SPECS    := $(LIMITS:signoff/%.limits.toml=build/spec/%.json)
all: spec tables netlists layout bench-stage predict

# The specification as JSON (tomllib); the tool's reader resolves includes itself (DR-09).
spec: $(SPECS)
build/spec/%.json: signoff/%.limits.toml tool/toml2json.py
	@mkdir -p build/spec
	python3 tool/toml2json.py $< $@

# The tool's own device tables (gm/ID of the LVT devices, the high-voltage parts, mismatch),
# swept in ngspice at every corner of the configuration: the three CI corners, or with PVT=1
# all fifteen (architecture 4, 6).
TABLE_SPEC := build/spec/$(if $(PVT),vpp_pump_pvt,vpp_pump).json
tables: spec
	tclsh tool/tables.tcl --spec $(TABLE_SPEC) --out build/tables

# The tool's predictions at the typical corner, and the design check over the CI corners.
predict: spec
	tclsh tool/pumpsize.tcl predict --spec build/spec/vpp_pump.json --corner tt_27
check-design: spec
	tclsh tool/pumpsize.tcl check --spec build/spec/vpp_pump.json

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc design/vpp_pump.params
	@mkdir -p build/netlist
	$(XSCHEM) --tcl 'set lvs_netlist 1; set top_subckt 1' -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "netlists: xschem wrote no $@" >&2; exit 1; }

layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl layout/run_magic.sh design/vpp_pump.params
	layout/run_magic.sh $< $*

# The stage bench on the schematic at tt (the main job); signoff runs it extracted at every corner.
bench-stage: netlists
	signoff sim signoff/vpp_pump.toml stage --schematic --corner tt_27

signoff: netlists layout
	signoff run signoff/vpp_pump.toml

# Our own tests: the layout wrapper's failure cases, the stage bench's measurements, the tool.
test-own: netlists test-tool
	tests/run_magic.test.sh
	tests/stage_bench.test.sh
test-tool: spec
	tclsh tests/all.tcl

# Each stage prints its wall and CPU time (architecture 10).
test:
	@set -e; for t in spec tables netlists layout test-own check-design signoff; do \
	    TIMEFORMAT="stage $$t: %R s wall, %U s user + %S s sys CPU"; \
	    time $(MAKE) --no-print-directory $$t; done

clean:
	rm -rf build
