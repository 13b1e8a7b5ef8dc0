# ossizer and si_bpdsm

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
SIM_CORES ?= -j 2
CONFIG := signoff/si_bpdsm.toml
CELLS := si_memcell si_bias si_resonator
VARIANTS := si_memcell_fwd1 si_memcell_fb1 si_memcell_fwd2 si_memcell_fb2
LAYOUT_CELLS := si_memcell si_bias
CORNERS := tt ss ff

TESTBENCHES := memcell_settle memcell_transfer memcell_noise memcell_integrator bias_start resonator_cm resonator_wake
NETLISTS := $(CELLS:%=build/xschem/%.spice) $(VARIANTS:%=build/xschem/%.spice) $(TESTBENCHES:%=build/xschem/tb/%.spice)
LAYOUTS := $(LAYOUT_CELLS:%=build/gds/%.gds)
OP_RESULTS := $(CORNERS:%=build/op/%.result)

OSSIZER := tclsh bin/ossizer
OSSIZER_SOURCES := bin/ossizer $(wildcard ossizer/*.tcl)
PAPER_ERRORS := --eps_s 0.25% --eps_g 0.35% --eps_q 0.35% --eps_F 0.5% --eps_FB 0.5% --eps_gF 1% --eps_gFB 1%

.PHONY: all netlist layout signoff optable optable-check resonator-optable resonator-optable-check memcell-doc guard-ring budget budget-doc budget-check \
	variants variants-check resonator-wake \
	sizing-doc scale size \
	dft-cases acceptance bench-loop test clean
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

# Cells with output copies, drawn by variants.tcl from si_memcell and its copy set
VARIANT_SOURCES := xschem/si_memcell.sch xschem/si_memcell.sym xschem/si_memcell.copies xschem/variants.tcl xschem/params.tcl

variants:
	tclsh xschem/variants.tcl

variants-check:
	@rm -rf build/variants && mkdir -p build/variants
	cp $(VARIANT_SOURCES) build/variants/
	cd build/variants && tclsh variants.tcl > /dev/null
	for variant in $(VARIANTS); do \
		cmp build/variants/$$variant.sch xschem/$$variant.sch && cmp build/variants/$$variant.sym xschem/$$variant.sym \
			|| { echo "variants-check: xschem/$$variant is stale, run make variants"; exit 1; }; \
	done

$(VARIANTS:%=build/xschem/%.spice): build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/si_memcell.params \
		xschem/params.tcl xschem/xschemrc xschem/netlist.sh
	xschem/netlist.sh $*

build/xschem/si_resonator.spice: xschem/si_resonator.sch xschem/si_resonator.params $(VARIANTS:%=xschem/%.sch) \
		$(VARIANTS:%=xschem/%.sym) xschem/si_memcell.sch xschem/si_memcell.params xschem/params.tcl xschem/xschemrc \
		xschem/netlist.sh
	xschem/netlist.sh si_resonator

# Testbench netlists, which carry the schematics of their cells too
build/xschem/tb/%.spice: xschem/tb/%.sch xschem/si_memcell.sch xschem/si_memcell.sym xschem/si_memcell.params \
		xschem/si_bias.sch xschem/si_bias.sym xschem/si_bias.params \
		xschem/params.tcl xschem/xschemrc xschem/netlist.sh
	xschem/netlist.sh tb/$*

build/xschem/tb/resonator_cm.spice: xschem/tb/resonator_cm.sch xschem/si_resonator.sym build/xschem/si_resonator.spice
	xschem/netlist.sh tb/resonator_cm

build/xschem/tb/resonator_wake.spice: xschem/tb/resonator_wake.sch xschem/si_resonator.sym build/xschem/si_resonator.spice
	xschem/netlist.sh tb/resonator_wake

# The bias testbench names si_bias in a netlist line, which signoff fills, and sizes its loads from si_memcell.params
build/xschem/tb/bias_start.spice: xschem/tb/bias_start.sch xschem/si_memcell.params xschem/params.tcl xschem/xschemrc \
		xschem/netlist.sh
	xschem/netlist.sh tb/bias_start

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

# Operating points of si_resonator at every corner, from a short run of the common-mode bench with a
# differential input, and the steering switch's r_on and the copies' g_o beside them
RES_OP_RESULTS := $(CORNERS:%=build/resop/%.result) $(CORNERS:%=build/resop/%.ron) $(CORNERS:%=build/resop/%.go)
RES_OP_SOURCES := xschem/tb/resonator_op.tcl xschem/tb/memcell_figures.tcl xschem/tb/noise_op.tcl build/spec.json

build/resop/%.result: build/xschem/si_resonator.spice build/xschem/tb/resonator_cm.spice xschem/si_bpdsm.scale \
		$(RES_OP_SOURCES)
	tclsh xschem/tb/resonator_op.tcl run $* build/xschem/si_resonator.spice build/xschem/tb/resonator_cm.spice \
		xschem/si_bpdsm.scale build/spec.json build/resop

build/resop/%.ron: build/resop/%.result xschem/si_resonator.params $(RES_OP_SOURCES)
	tclsh xschem/tb/resonator_op.tcl ron $* build/spec.json build/resop $<

build/resop/%.go: build/xschem/si_resonator.spice $(RES_OP_SOURCES)
	tclsh xschem/tb/resonator_op.tcl gocheck $* build/xschem/si_resonator.spice build/spec.json build/resop

build/resop/table.md: build/ossizer/budget_spec.txt $(RES_OP_RESULTS)
	tclsh xschem/tb/resonator_op.tcl table $^ > $@

resonator-optable: build/resop/table.md
	tclsh doc/splice.tcl doc/resonator.md resonator-op-table $<

resonator-optable-check: build/resop/table.md
	tclsh doc/splice.tcl --check doc/resonator.md resonator-op-table $<

# Measured errors of si_memcell on both netlists; signoff's sim runs take about 7 minutes on 2 cores
memcell-doc: $(NETLISTS) $(LAYOUTS)
	signoff sim $(CONFIG) memcell --schematic --out build/memcell/schematic $(SIM_CORES)
	signoff sim $(CONFIG) memcell --out build/memcell/extracted $(SIM_CORES)
	signoff sim $(CONFIG) noise --schematic --out build/memcell/noise_schematic $(SIM_CORES)
	signoff sim $(CONFIG) noise --out build/memcell/noise_extracted $(SIM_CORES)
	tclsh doc/memcell_tables.tcl build/memcell/schematic/spec/memcell build/memcell/extracted/spec/memcell \
		build/memcell/noise_schematic/spec/noise build/memcell/noise_extracted/spec/noise > build/memcell/table.md
	tclsh doc/splice.tcl doc/memcell.md memcell-table build/memcell/table.md

# Use case 1: error budget at the specification and at the paper's conditions
build/ossizer/budget_spec.txt: signoff/si_bpdsm.limits.toml $(OSSIZER_SOURCES)
	@mkdir -p build/ossizer
	$(OSSIZER) budget > $@

build/ossizer/budget_paper.txt: $(OSSIZER_SOURCES)
	@mkdir -p build/ossizer
	$(OSSIZER) budget --dr 60 --fs 2.16e6 --fs-max 6.4e6 --bw 1e4 > $@

budget: build/ossizer/budget_spec.txt build/ossizer/budget_paper.txt
	@cat $^

# Study tables of doc/budget.md; the loop runs take a few minutes
STUDY_BLOCKS := attempts error-sets peaks stability speed
build/ossizer/%.md: doc/budget_tables.tcl $(OSSIZER_SOURCES)
	@mkdir -p build/ossizer
	tclsh doc/budget_tables.tcl $* > $@

budget-doc: budget $(STUDY_BLOCKS:%=build/ossizer/%.md)
	tclsh doc/splice.tcl doc/budget.md budget-spec build/ossizer/budget_spec.txt
	tclsh doc/splice.tcl doc/budget.md budget-paper build/ossizer/budget_paper.txt
	for block in $(STUDY_BLOCKS); do tclsh doc/splice.tcl doc/budget.md $$block build/ossizer/$$block.md || exit 1; done

# Signal scale block of doc/sizing.md; the loop runs take about a minute
build/sizing/scale.md: doc/sizing_tables.tcl $(OSSIZER_SOURCES)
	@mkdir -p build/sizing
	tclsh doc/sizing_tables.tcl scale > $@

sizing-doc: build/sizing/scale.md
	tclsh doc/splice.tcl doc/sizing.md scale build/sizing/scale.md

# Use case 2: the signal scale, then the memory-cell sizes from it (about 3 minutes of ngspice)
scale:
	$(OSSIZER) scale --out xschem/si_bpdsm.scale

size: build/spec.json $(NETLISTS)
	$(OSSIZER) size memcell

budget-check: budget
	tclsh doc/splice.tcl --check doc/budget.md budget-spec build/ossizer/budget_spec.txt
	tclsh doc/splice.tcl --check doc/budget.md budget-paper build/ossizer/budget_paper.txt

# Bitstreams of the numpy cross-check, committed in tests/cases/dft
dft-cases:
	$(OSSIZER) loop --level -6 --bits tests/cases/dft/ideal_m6.bits
	$(OSSIZER) loop --level -20 $(PAPER_ERRORS) --bits tests/cases/dft/paper_m20.bits

acceptance:
	tclsh tests/ossizer/acceptance.tcl

# Loop speed against a Python error-feedback loop, of ossizer/ or of BENCH_PACKAGE=DIR
BENCH_PACKAGE ?= ossizer
bench-loop:
	tclsh tests/ossizer/bench_loop.tcl --package $(BENCH_PACKAGE) --python /usr/bin/python3

# Wake of the first resonator from zero bias, two cases a corner of 2 to 4 minutes each on one core
WAKE_RUNS := $(foreach corner,$(CORNERS),$(foreach case,closed release,build/resonator_wake/$(corner)/$(case)/samples.txt))

$(WAKE_RUNS): build/resonator_wake/%/samples.txt: build/xschem/si_resonator.spice build/xschem/tb/resonator_wake.spice \
		build/spec.json xschem/tb/resonator_wake.tcl xschem/tb/resonator_figures.tcl xschem/tb/integrator_figures.tcl
	tclsh xschem/tb/resonator_wake.tcl run $(subst /, ,$*) build/resonator_wake

resonator-wake: $(WAKE_RUNS)
	tclsh xschem/tb/resonator_wake.tcl report build/resonator_wake $(CORNERS) > build/resonator_wake/report.md; \
		status=$$?; cat build/resonator_wake/report.md; exit $$status

# Project checks
guard-ring: $(LAYOUTS)
	checks/run_guard_ring.sh $(CONFIG)

signoff: $(NETLISTS) $(LAYOUTS)
	signoff run $(CONFIG)

test:
	tests/run.sh

clean:
	rm -rf build
