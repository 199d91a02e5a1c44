# embgrid build and sign-off
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := cascode_stack cap_unit cap_array guard_ring pa_stack pa_unit

.PHONY: all venv pex-venv gds netlists views pex merged signoff bench test clean

all: signoff bench

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# klayout-pex lives in a Python 3.12 environment of its own
pex-venv:
	scripts/pex-venv.sh

netlists: venv
	$(PY) -m embgrid.netlist cells

gds: venv
	$(PY) -m embgrid.blocks build/gds

views: gds netlists
	$(PY) -m embgrid.views $(CELLS)

pex: gds netlists pex-venv
	$(PY) -m embgrid.views pa_unit --pex

# Magic's netlist of pa_unit, extracted without the project's netlist that extracted = names
merged: pex
	signoff extract signoff/pa_array.toml pa_unit -D pa_unit_extracted=
	mkdir -p build/magic
	cp build/extracted/pa_unit.spice build/magic/pa_unit.spice
	$(PY) -m embgrid.extract pa_unit

signoff: gds netlists views merged
	mkdir -p build
	signoff run signoff/pa_array.toml 2>&1 | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

bench: netlists merged
	$(MAKE) -C benches/pa_unit -j$$(nproc) PY=$(abspath $(PY))
	$(MAKE) -C benches/pa_unit -j$$(nproc) PY=$(abspath $(PY)) UNIT=$(abspath build/merged/pa_unit.spice) \
		RUNS=$(abspath build/pa_unit_merged) KEY=pa_unit:merged RESULTS=benches/pa_unit/results_merged.txt

test: venv pex-venv
	$(PY) -m pytest -v -s tests

clean:
	rm -rf build
