# pa_unit bench
ROOT := $(abspath ../..)
PY ?= $(ROOT)/.venv/bin/python
RUNS ?= $(ROOT)/build/pa_unit
# UNIT names a flat extracted pa_unit to simulate in place of the schematic
UNIT ?=
KEY ?= pa_unit:bench
RESULTS ?= benches/pa_unit/results.txt
CORNERS := tt slow_hot fast_cold
CASES := switching parked8 parked32 parked63 window_early window_late powerup_vddd_late powerup_no_vddd
RUN_NAMES := $(foreach corner,$(CORNERS),$(foreach case,$(CASES),$(corner)-$(case)))
SOURCES := $(wildcard $(ROOT)/cells/*.spice) $(wildcard *.cir cases/*.cir) unit.control
MEASURES := $(wildcard $(ROOT)/embgrid/measure/*.py)

.PHONY: all check results clean $(RUN_NAMES)
.PRECIOUS: $(RUNS)/%/tran.raw

all: check

# one target per run, for example make tt-switching
$(RUN_NAMES): %: $(RUNS)/%/figures.txt

# write the deck and simulate
$(RUNS)/%/tran.raw: $(SOURCES) $(UNIT) $(ROOT)/embgrid/benches.py $(ROOT)/embgrid/sizing.py
	mkdir -p $(RUNS)/$*
	cd $(ROOT) && $(PY) -m embgrid.benches $(firstword $(subst -, ,$*)) $(lastword $(subst -, ,$*)) \
		$(if $(UNIT),--unit $(UNIT) --folder $(RUNS)/$*) > $(RUNS)/$*/deck.sp
	cd $(RUNS)/$* && rm -f tran.raw op.raw && ngspice -b deck.sp > ngspice.log 2>&1

# measure
$(RUNS)/%/figures.txt: $(RUNS)/%/tran.raw $(MEASURES)
	cd $(ROOT) && $(PY) -m embgrid.measure.unit $(RUNS)/$* $(firstword $(subst -, ,$*)) $(lastword $(subst -, ,$*)) > $@.part
	mv $@.part $@
	@echo "pa_unit $*: $$(grep '^stress_vrms =' $@)"

check: $(addsuffix /figures.txt,$(addprefix $(RUNS)/,$(RUN_NAMES)))
	cd $(ROOT) && $(PY) -m embgrid.measure.unit check $(RUNS) --key $(KEY) --results $(RESULTS)

results: $(addsuffix /figures.txt,$(addprefix $(RUNS)/,$(RUN_NAMES)))
	cd $(ROOT) && $(PY) -m embgrid.measure.unit check $(RUNS) --key $(KEY) --results $(RESULTS) --write

clean:
	rm -rf $(RUNS)
