# Agwire: two entry points on a fresh machine (see README).
PYTHON ?= python3
CORNERS ?= tt_085C_1v60 tt_025C_1v80

.PHONY: install lib test report
install:
	$(PYTHON) -m pip install -q -e .

# Characterise every cell at every corner; per-cell files in lib/<corner>/,
# merged into lib/sky130_fd_sc_hd__<corner>.lib.
lib: install
	$(PYTHON) -m agwire lib $(foreach c,$(CORNERS),--corner $(c)) --out lib

test: install
	$(PYTHON) -m pytest -q -p no:cacheprovider

# The same test run, also writing reports/ (spine.md and histograms).
report: install
	AGWIRE_REPORT=reports $(PYTHON) -m pytest -q -p no:cacheprovider
