# Agwire: two entry points on a fresh machine (see README).
PYTHON ?= python3
CORNERS ?= tt_085C_1v60 tt_025C_1v80
# A subset of cells, e.g. make lib CELLS="lpflow_isobufsrc_1 lpflow_clkinvkapwr_2"
CELLS ?=
# Input edges: driver (the default, a real cell's edge) or ramp (linear), and
# where the files go: make lib INPUT=ramp LIBDIR=lib/ramp
INPUT ?= driver
LIBDIR ?= lib

.PHONY: install lib test report ro bench
install:
	$(PYTHON) -m pip install -q -e .

# Characterise every cell at every corner; per-cell files in $(LIBDIR)/<corner>/,
# merged into $(LIBDIR)/sky130_fd_sc_hd__<corner>.lib.
lib: install
	$(PYTHON) -m agwire lib $(foreach c,$(CORNERS),--corner $(c)) $(foreach c,$(CELLS),--cell $(c)) --input $(INPUT) --out $(LIBDIR)

test: install
	$(PYTHON) -m pytest -q -p no:cacheprovider

# The same test run, also writing reports/ (cells.md and histograms).
report: install
	AGWIRE_REPORT=reports $(PYTHON) -m pytest -q -p no:cacheprovider

# The reference ring oscillator through OpenROAD-flow-scripts into build/ro/.
ro: install
	$(PYTHON) -m agwire.ro.flow build/ro

# The characterisation's speed: six cells, one corner, 2 workers, each variant
# of agwire.char.bench in turn (four characterisations); writes reports/perf.md.
bench: install
	$(PYTHON) -m agwire.char.bench --workers 2 --out reports
