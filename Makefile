# fujsampleprims

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
SHELL := /bin/bash

# this tree's sources come first, also in a copy of the project whose .venv points at another tree
export PYTHONPATH := $(CURDIR)/src

CELLS := sample_hold sample_hold_boot cap_frontend
# cells with a schematic netlist and a sign-off configuration, drawn or not yet
SCHEMATICS := sample_hold sample_hold_boot cap_frontend
CONFIGS := sample_hold sample_hold_boot cap_frontend primitives
# layout primitives signed off on their own
PRIMITIVES := tg_switch mim_array boot_switch mim_bridge fe_follower
# decks that both variants run; signoff wants the cell's own name in a deck, so the bootstrapped
# cell runs copies written from these
BOOT_DECKS := $(patsubst %,build/benches/sample_hold_boot/%.sp,acquire track sweep droop linearity backtoback model_staircase)
# and the one study deck that the transmission gate runs from the bootstrapped cell's
TGATE_DECKS := build/benches/sample_hold/study_source_pedestal.sp
SOURCES := $(shell find src -name '*.py' -o -name '*.j2')

.PHONY: all venv netlists benches layout primitives check-layout pictures views symbols lefs models datasheets signoff test size size-boot size-boot-upper size-frontend kit-params handcheck clean

all: netlists benches layout

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# fresh netlists go to build/cells, and the committed copies in cells/ are held equal to them
build/cells/%.spice: designs/%.toml $(SOURCES) $(VENV)/installed
	$(PY) -m fujsampleprims.netlist $< -o $@

netlists: $(SCHEMATICS:%=build/cells/%.spice)
	cp $^ cells/

# the title and the instance take the cell's name; a deck whose instance line did not match fails
build/benches/sample_hold_boot/%.sp: benches/%.sp
	@mkdir -p $(@D)
	sed -e '1s|^\* sample_hold \(.*\)$$|* sample_hold_boot \1, written by make from $<|' \
	    -e 's|^\(xdut .*\) sample_hold$$|\1 sample_hold_boot|' \
	    -e 's|\.\./cells/sample_hold\.spice|../../../cells/sample_hold_boot.spice|' $< > $@.partial
	grep -q '^xdut .* sample_hold_boot$$' $@.partial
	mv $@.partial $@

benches: $(BOOT_DECKS) $(TGATE_DECKS)

build/gds/%.gds: designs/%.toml $(SOURCES) $(VENV)/installed
	$(PY) -m fujsampleprims.layout $< --out $@

# the front end draws its sampler as a subcell from the sampler's own design point
build/gds/cap_frontend.gds: designs/sample_hold_boot.toml

layout: $(CELLS:%=build/gds/%.gds)

# both standalone primitives and their netlists come from one run of the generator
$(PRIMITIVES:%=build/gds/%.gds) $(PRIMITIVES:%=build/cells/%.spice) &: $(SOURCES) $(VENV)/installed
	$(PY) -m fujsampleprims.layout.standalone --gds build/gds --netlists build/cells

primitives: $(PRIMITIVES:%=build/gds/%.gds) $(PRIMITIVES:%=build/cells/%.spice)
	cp $(PRIMITIVES:%=build/cells/%.spice) cells/

# pictures of the drawn cells for the design reports
doc/images/%.png: build/gds/%.gds $(VENV)/installed
	$(PY) -m fujsampleprims.picture $< --out $@

# the front end's settling at its slowest corner, rising and falling, on the schematic
doc/plots/cap_frontend_settle.png: build/cells/cap_frontend.spice benches/settle.sp doc/plots/cap_frontend_settle.py
	$(SIGNOFF) sim signoff/cap_frontend.toml settle --schematic --corner ss_hot --samples 0 -j 1 --out build/plots/settle
	$(PY) doc/plots/cap_frontend_settle.py build/plots/settle/spec/settle/ss_hot --out $@

pictures: doc/images/sample_hold.png doc/images/sample_hold_boot.png doc/images/cap_frontend.png doc/plots/cap_frontend_settle.png

# the own ring and centroid checks on every built GDS
check-layout: layout primitives
	$(PY) -m fujsampleprims.layoutcheck rings build/gds/*.gds
	$(PY) -m fujsampleprims.layoutcheck centroid build/gds/*.placement.csv

# views of the two samplers: xschem symbols and testbenches, LEF abstracts, behavioural models
SAMPLERS := sample_hold sample_hold_boot
SYMBOL_VIEWS := $(SAMPLERS:%=build/xschem/%.sym) $(SAMPLERS:%=build/xschem/%_tb.sch) $(SAMPLERS:%=build/xschem/%_tb.spice)
LEF_VIEWS := $(SAMPLERS:%=build/lef/%.lef)
MODEL_VIEWS := $(SAMPLERS:%=build/veriloga/%.va) $(SAMPLERS:%=build/veriloga/%.spice) $(SAMPLERS:%=build/veriloga/%.osdi)

# make views copies the fresh views over the committed ones, as make netlists does; test and
# signoff only build them, so that [[rebuilt]] holds the committed views to fresh ones
views: symbols lefs models

# xschem symbols and testbenches are written to build/xschem and the committed copies in xschem/
# are held equal to them
build/xschem/%.sym: build/cells/%.spice $(SOURCES) $(VENV)/installed
	$(PY) -m fujsampleprims.symbols symbol $< --cell $* -o $@
	$(PY) -m fujsampleprims.symbols check $@ $<

build/xschem/sample_hold_tb.sch: benches/track.sp
build/xschem/sample_hold_boot_tb.sch: build/benches/sample_hold_boot/track.sp

build/xschem/%_tb.sch: build/xschem/%.sym $(SOURCES) $(VENV)/installed
	$(PY) -m fujsampleprims.symbols testbench $(filter %.sp,$^) --symbol $< -o $@

# xschem finds the cell's symbol only when started in the schematic's folder, and with no
# ~/.xschem it can exit 1 without a netlist (CI's HOME is empty)
build/xschem/%_tb.spice: build/xschem/%_tb.sch build/xschem/%.sym
	mkdir -p "$$HOME/.xschem"
	rm -f $@ $@.partial
	cd $(@D) && xschem -n -s -q -x -r -o . -N $(@F).partial $(<F)
	grep -q '^xdut .* $*$$' $@.partial
	! grep -q 'IS MISSING' $@.partial
	mv $@.partial $@

symbols: $(SYMBOL_VIEWS)
	cp $(filter %.sym %.sch,$^) xschem/

# Magic goes on with exit status 0 after an error in its script, so the LEF is taken away first
# and a missing one fails the rule
build/lef/%.lef: build/gds/%.gds src/fujsampleprims/lef_write.tcl
	@mkdir -p $(@D)
	rm -f $@
	LEF_CELL=$* LEF_GDS=$< LEF_OUT=$@ magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    src/fujsampleprims/lef_write.tcl < /dev/null > build/lef/$*.log 2>&1 || { cat build/lef/$*.log; exit 1; }
	test -s $@ || { cat build/lef/$*.log; exit 1; }

lefs: $(LEF_VIEWS)
	@mkdir -p lef
	cp $^ lef/

# The models' tables, at design time. The spec folders come from
#   signoff run signoff/CELL.toml --only drawn,spec -j 3 --out MODEL_SPEC_CELL
# and `fujsampleprims.model runs` adds what those lack: droop at every corner, R_on and the hold
# capacitance of the transmission gate, and the bootstrapped cell's hold edge behind a resistive
# source (benches/model_source.sp). The released cell's hold edge has no fit in the model's edge
# form (doc/views.rst), so its tables are made without edge tables.
MODEL_SPEC_sample_hold ?= build/runs/tg_spec
MODEL_SPEC_sample_hold_boot ?= build/runs/boot_spec

.PHONY: model-tables
model-tables: $(VENV)/installed benches layout
	$(PY) -m fujsampleprims.model runs --out build/model
	$(PY) -m fujsampleprims.model tables sample_hold --run spec=$(MODEL_SPEC_sample_hold) --run ron=build/model/sample_hold_ron \
	    --run cap=build/model/sample_hold_cap --run droop=build/model/sample_hold_droop --out data/model_sample_hold.toml
	$(PY) -m fujsampleprims.model tables sample_hold_boot --run spec=$(MODEL_SPEC_sample_hold_boot) \
	    --run droop=build/model/sample_hold_boot_droop --no-edge --out data/model_sample_hold_boot.toml

build/veriloga/%.va build/veriloga/%.spice: data/model_%.toml $(SOURCES) $(VENV)/installed
	$(PY) -m fujsampleprims.model render $< --out build/veriloga

build/veriloga/%.osdi: build/veriloga/%.va
	openvaf $< -o $@

models: $(MODEL_VIEWS)
	@mkdir -p veriloga
	cp $(filter %.va %.spice,$^) veriloga/

# the transmission gate runs the bootstrapped cell's source-resistance study from a copy under its
# own name, written as the BOOT_DECKS copies are but the other way round
build/benches/sample_hold/study_source_pedestal.sp: benches/study_source_pedestal.sp
	@mkdir -p $(@D)
	sed -e '1s|^\* sample_hold_boot \(.*\)$$|* sample_hold \1, written by make from $<|' \
	    -e 's|^\(xdut .*\) sample_hold_boot$$|\1 sample_hold|' \
	    -e 's|\.\./cells/sample_hold_boot\.spice|../../../cells/sample_hold.spice|' $< > $@.partial
	grep -q '^xdut .* sample_hold$$' $@.partial
	mv $@.partial $@

# Datasheets from the sign-off runs in build/signoff/CELL. A run folder does not say which tree made
# it, so every page names its run from the command line, for example
#   make datasheets RUN_sample_hold='signoff run signoff/sample_hold.toml on commit abc1234, 2026-12-26' RUN_sample_hold_boot='...'
datasheets: $(VENV)/installed $(SAMPLERS:%=doc/images/%.png)
	@$(foreach cell,$(SAMPLERS),test -n '$(RUN_$(cell))' || { echo "name the run of build/signoff/$(cell): RUN_$(cell)='signoff run signoff/$(cell).toml on TREE, DATE'"; exit 1; };)
	$(foreach cell,$(SAMPLERS),$(PY) -m fujsampleprims.datasheet signoff/$(cell).toml build/signoff/$(cell) --run-name '$(RUN_$(cell))' -o doc/datasheet_$(cell).rst &&) \
	$(PY) -m fujsampleprims.datasheet $(foreach cell,$(SAMPLERS),signoff/$(cell).toml build/signoff/$(cell)) \
	    $(foreach cell,$(SAMPLERS),--run-name '$(RUN_$(cell))') -o doc/datasheet_samplers.rst

signoff: $(SCHEMATICS:%=build/cells/%.spice) benches layout primitives $(SYMBOL_VIEWS) $(LEF_VIEWS) $(MODEL_VIEWS)
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run signoff/$$config.toml || status=1; done; exit $$status

# the verdict and the open list come last, and FAIL or ERROR fails the target
test: $(SCHEMATICS:%=build/cells/%.spice) benches layout primitives $(SYMBOL_VIEWS) $(LEF_VIEWS) $(MODEL_VIEWS)
	$(PY) -m pytest -q
	$(MAKE) check-layout
	status=0; \
	for config in $(CONFIGS); do \
	  set -o pipefail; $(SIGNOFF) run signoff/$$config.toml 2>&1 | tee build/signoff-$$config.out || status=1; \
	done; \
	echo; echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	for config in $(CONFIGS); do echo "verdict: $$(tail -n 1 build/signoff-$$config.out)"; done; \
	exit $$status

# the sizing study of the transmission gate; it writes the chosen point over the design point
size: $(VENV)/installed
	$(PY) -m fujsampleprims.sizing --trials 60 --seed 2026 --out build/size --write designs/sample_hold.toml

# the bootstrapped variant's second studies (doc/bootstrap.rst): the plain circuit, and the circuit
# with a PMOS dummy on clkb; each chosen point is written beside the design point, not over it
size-boot: $(VENV)/installed benches
	$(PY) -m fujsampleprims.sizing --variant boot --trials 40 --seed 2026 --jobs 4 --out build/size_boot --write build/size_boot/chosen.toml

size-boot-upper: $(VENV)/installed benches
	$(PY) -m fujsampleprims.sizing --variant boot_upper --trials 60 --seed 2026 --jobs 4 --out build/size_boot_upper --write build/size_boot_upper/chosen.toml

# the front end's candidates (doc/cap_frontend.rst, "Sizing"); the chosen one is written into the
# design point by hand
size-frontend: $(VENV)/installed netlists
	$(PY) -m fujsampleprims.sizing.frontend --out build/size_frontend -j 4

# the hand model's parameter table, from signoff sim runs of benches/kit_params.sp at the five corners
kit-params: $(VENV)/installed
	$(PY) -m fujsampleprims.kitparams --out data/kit_params.toml --runs build/kit_params

# the hand model against simulation at one corner: R_on, pedestal without dummies, feedthrough, kT/C
handcheck: $(VENV)/installed
	$(PY) -m fujsampleprims.handcheck designs/sample_hold.toml --corner tt --out build/handcheck

clean:
	rm -rf build
