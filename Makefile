# ossizer and si_bpdsm

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
CONFIG := signoff/si_bpdsm.toml
CELLS := si_memcell
CORNERS := tt ss ff

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
OP_RESULTS := $(CORNERS:%=build/op/%.result)

.PHONY: all netlist layout signoff optable optable-check guard-ring test clean
.DELETE_ON_ERROR:

all: signoff

# Specification as JSON, so that no limit is typed twice
build/spec.json: signoff/si_bpdsm.limits.toml
	@mkdir -p build
	$(PYTHON) -c 'import json, sys, tomllib; json.dump(tomllib.load(open(sys.argv[1], "rb")), open(sys.argv[2], "w"), indent=1)' $< $@

# Schematic netlists
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.params xschem/params.tcl xschem/xschemrc xschem/netlist.sh
	xschem/netlist.sh $*

# Layouts from the Magic generators
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/build.tcl xschem/%.params
	@mkdir -p build/gds build/mag
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null

# Operating points of si_memcell at every corner
build/op/%.result: build/xschem/si_memcell.spice build/spec.json xschem/tb/memcell_op.tcl
	tclsh xschem/tb/memcell_op.tcl run $* build/xschem/si_memcell.spice build/spec.json build/op

build/op/table.md: $(OP_RESULTS)
	tclsh xschem/tb/memcell_op.tcl table $^ > $@

optable: build/op/table.md
	tclsh doc/splice.tcl doc/memcell.md op-table $<

optable-check: build/op/table.md
	tclsh doc/splice.tcl --check doc/memcell.md op-table $<

# Project checks
guard-ring: $(LAYOUTS)
	checks/run_guard_ring.sh $(CONFIG)

signoff: $(NETLISTS) $(LAYOUTS)
	signoff run $(CONFIG)

test:
	tests/run.sh

clean:
	rm -rf build
