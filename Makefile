PYTHON ?= python3
export PYTHONPATH := src

SIM := build/signoff/npath_filter.sim

.PHONY: setup layout filter netlists figures check pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk numpy scipy klayout pytest

layout:
	$(PYTHON) -m birch_lattice.devices.examples --out build
	$(PYTHON) -m birch_lattice.npath.block --out build

filter: setup
	$(MAKE) layout

netlists: layout
	cp build/netlists/*.spice netlists/

figures: layout
	mkdir -p build/figures
	signoff sim signoff/npath_filter.toml switch
	$(PYTHON) -m birch_lattice.npath.figures switch $(SIM).switch/spec/switch > build/figures/switch_bench.csv
	signoff sim signoff/npath_filter.toml switch_noise
	$(PYTHON) -m birch_lattice.npath.figures switch_noise $(SIM).switch_noise/spec/switch_noise > build/figures/switch_noise.csv
	signoff sim signoff/npath_filter.toml gm
	$(PYTHON) -m birch_lattice.npath.figures gm $(SIM).gm/spec/gm > build/figures/gm_bench.csv

check: filter
	$(PYTHON) -m pytest -q
	$(MAKE) figures
	signoff run signoff/npath_filter.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
