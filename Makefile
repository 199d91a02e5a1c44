# embgrid build and sign-off
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := cascode_stack cap_unit cap_array guard_ring pa_stack

.PHONY: all venv gds netlists views pex signoff bench test clean

all: signoff bench

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: venv
	$(PY) -m embgrid.netlist cells

gds: venv
	$(PY) -m embgrid.blocks build/gds $(CELLS)

views: gds netlists
	$(PY) -m embgrid.views $(CELLS)

pex: gds netlists
	scripts/pex-venv.sh
	$(PY) -m embgrid.views pa_stack --pex

signoff: gds netlists views
	mkdir -p build
	signoff run signoff/pa_array.toml 2>&1 | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

bench: netlists
	$(MAKE) -C benches/pa_unit -j$$(nproc) PY=$(abspath $(PY))

test: venv
	$(PY) -m pytest -v -s tests

clean:
	rm -rf build
