# fujsampleprims

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
SHELL := /bin/bash

# this tree's sources come first, also in a copy of the project whose .venv points at another tree
export PYTHONPATH := $(CURDIR)/src

CELLS := sample_hold
SOURCES := $(shell find src -name '*.py' -o -name '*.j2')

.PHONY: all venv netlists layout signoff test size kit-params handcheck clean

all: netlists layout

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# fresh netlists go to build/cells, and the committed copies in cells/ are held equal to them
build/cells/%.spice: designs/%.toml $(SOURCES) $(VENV)/installed
	$(PY) -m fujsampleprims.netlist $< -o $@

netlists: $(CELLS:%=build/cells/%.spice)
	cp $^ cells/

build/gds/%.gds: designs/%.toml $(SOURCES) $(VENV)/installed
	$(PY) -m fujsampleprims.layout $< --out $@

layout: $(CELLS:%=build/gds/%.gds)

signoff: $(CELLS:%=build/cells/%.spice) layout
	$(SIGNOFF) run signoff/sample_hold.toml

# the verdict and the open list come last, and FAIL or ERROR fails the target
test: $(CELLS:%=build/cells/%.spice) layout
	$(PY) -m pytest -q
	set -o pipefail; $(SIGNOFF) run signoff/sample_hold.toml 2>&1 | tee build/signoff.out; \
	status=$$?; \
	echo; echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	echo; echo "verdict: $$(tail -n 1 build/signoff.out)"; \
	exit $$status

# the sizing study of the transmission gate; it writes the chosen point over the design point
size: $(VENV)/installed
	$(PY) -m fujsampleprims.sizing --trials 60 --seed 2026 --out build/size --write designs/sample_hold.toml

# the hand model's parameter table, from signoff sim runs of benches/kit_params.sp at the five corners
kit-params: $(VENV)/installed
	$(PY) -m fujsampleprims.kitparams --out data/kit_params.toml --runs build/kit_params

# the hand model against simulation at one corner: R_on, pedestal without dummies, feedthrough, kT/C
handcheck: $(VENV)/installed
	$(PY) -m fujsampleprims.handcheck designs/sample_hold.toml --corner tt --out build/handcheck

clean:
	rm -rf build
