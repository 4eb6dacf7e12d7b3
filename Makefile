PYTHON ?= python3
export PYTHONPATH := src

SIM_SWITCH := build/signoff/npath_filter.sim.switch/spec/switch

.PHONY: setup layout filter netlists figures check pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk numpy scipy klayout pytest

layout:
	$(PYTHON) -m birch_lattice.npath.block --out build

filter: setup
	$(MAKE) layout

netlists: layout
	cp build/netlists/*.spice netlists/

figures: layout
	signoff sim signoff/npath_filter.toml switch
	mkdir -p build/figures
	$(PYTHON) -m birch_lattice.npath.figures switch $(SIM_SWITCH) > build/figures/switch_bench.csv

check: filter
	$(PYTHON) -m pytest -q
	$(MAKE) figures
	signoff run signoff/npath_filter.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
