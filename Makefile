# wimble-pump: a target per view. `make` is the main job, `make test` what CI runs.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK ?= sky130A
SHELL := /bin/bash

# Cells with a schematic, and cells with a layout generator (pump_out has no layout yet).
NETLIST_CELLS := pump_stage pump_out
LAYOUT_CELLS  := pump_stage
NETLISTS := $(NETLIST_CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(LAYOUT_CELLS:%=build/layout/%.gds)
# xschem runs side by side need a .xschem folder in HOME (DR: xschem in parallel)
XSCHEM   := mkdir -p $$HOME/.xschem && xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all spec tables size report-schematic schematics netlists layout bench-stage predict check-design check-repeat signoff test test-own test-tool clean
LIMITS   := $(wildcard signoff/*.limits.toml)
SPECS    := $(LIMITS:signoff/%.limits.toml=build/spec/%.json)
all: spec tables netlists layout bench-stage predict report-schematic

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

# The sizes of design/vpp_pump.params written into the committed schematics, in place, through
# xschem (tool/lib/xschem.tcl); the netlists then read the schematics alone.
schematics:
	tclsh tool/write_schematics.tcl design/vpp_pump.params xschem

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist
	$(XSCHEM) --tcl 'set lvs_netlist 1; set top_subckt 1' -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "netlists: xschem wrote no $@" >&2; exit 1; }

# The sizing rerun into build/repeat/ and its schematics must give the committed files byte for
# byte (architecture 2); it reads build/tables (make tables). REPEAT_SIZE may be replaced by a
# stand-in that writes $(REPEAT)/vpp_pump.params.
REPEAT      := build/repeat
REPEAT_SIZE ?= tclsh tool/pumpsize.tcl size --spec signoff/vpp_pump.toml --tables build/tables --out $(REPEAT)/vpp_pump.params
# The tool sizes the design and writes the sizes where both views read them: the parameter file
# (the layout generators read it) and the schematics, through xschem (architecture 2).
size: spec tables
	tclsh tool/pumpsize.tcl size --spec signoff/vpp_pump.toml --tables build/tables --out design/vpp_pump.params
	tclsh tool/write_schematics.tcl design/vpp_pump.params xschem

# Prediction beside simulation on the schematic at the CI corners (stage and chain benches).
report-schematic: spec tables netlists
	@mkdir -p build/report
	tclsh tool/pumpsize.tcl simulate --spec signoff/vpp_pump.toml --out build/report/schematic.csv --runs build/report/runs
	tclsh tool/pumpsize.tcl report --spec signoff/vpp_pump.toml --simulated build/report/schematic.csv | tee build/report/schematic.md

check-repeat:
	@rm -rf $(REPEAT) && mkdir -p $(REPEAT)
	$(REPEAT_SIZE)
	tclsh tool/write_schematics.tcl $(REPEAT)/vpp_pump.params $(REPEAT)/xschem
	@status=0; \
	for f in design/vpp_pump.params xschem/*.sch; do \
	    r=$(REPEAT)/$${f#design/}; \
	    if [ ! -e "$$r" ]; then \
	        echo "check-repeat: $$f: the rerun wrote no $$r (no entry in xschem_writer's map?)" >&2; status=1; \
	    elif ! cmp -s "$$f" "$$r"; then \
	        echo "check-repeat: $$f differs from the rerun's $$r:" >&2; \
	        diff -u "$$f" "$$r" | head -n 20 >&2; status=1; \
	    fi; \
	done; \
	if [ $$status -eq 0 ]; then echo "check-repeat: design/vpp_pump.params and xschem/*.sch as the rerun writes them"; fi; \
	exit $$status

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
	@set -e; for t in spec tables check-repeat netlists layout test-own check-design report-schematic signoff; do \
	    TIMEFORMAT="stage $$t: %R s wall, %U s user + %S s sys CPU"; \
	    time $(MAKE) --no-print-directory $$t; done

clean:
	rm -rf build
