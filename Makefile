# Agwire: two entry points on a fresh machine (see README).
PYTHON ?= python3
CORNERS ?= tt_085C_1v60 tt_025C_1v80
# A subset of cells, e.g. make lib CELLS="lpflow_isobufsrc_1 lpflow_clkinvkapwr_2"
CELLS ?=

.PHONY: install lib test report
install:
	$(PYTHON) -m pip install -q -e .

# Characterise every cell at every corner; per-cell files in lib/<corner>/,
# merged into lib/sky130_fd_sc_hd__<corner>.lib.
lib: install
	$(PYTHON) -m agwire lib $(foreach c,$(CORNERS),--corner $(c)) $(foreach c,$(CELLS),--cell $(c)) --out lib

test: install
	$(PYTHON) -m pytest -q -p no:cacheprovider

# The same test run, also writing reports/ (cells.md and histograms).
report: install
	AGWIRE_REPORT=reports $(PYTHON) -m pytest -q -p no:cacheprovider
