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

.PHONY: all netlists layout bench-stage signoff test test-own clean
all: netlists layout bench-stage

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

# Our own tests: the layout wrapper's failure cases, the stage bench's measurements.
test-own: netlists
	tests/run_magic.test.sh
	tests/stage_bench.test.sh

# Each stage prints its wall and CPU time (architecture 10).
test:
	@set -e; for t in netlists layout test-own signoff; do \
	    TIMEFORMAT="stage $$t: %R s wall, %U s user + %S s sys CPU"; \
	    time $(MAKE) --no-print-directory $$t; done

clean:
	rm -rf build
