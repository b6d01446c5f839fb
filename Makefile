# suilowram: build, benches and tests
#   make          builds the controller and runs the macro at the typical corner, printing its figures
#   make test     everything CI runs: builds from source, the project's own tests, signoff run on
#                 each configuration in signoff/, then the pending list
#   make tables   the device tables in char/tables (slow; not part of CI)
#   make flow     the controller through the stock OpenROAD flow (build/flow; also a CI bench)
#   make datasheet-plots  the datasheet's plots in doc/ (about 15 minutes; not part of CI)

PYTHON ?= python3
SIGNOFF ?= signoff
# A whole-core ngspice run holds about 2.9 GB (the kit's models expanded for some 4300
# devices): six at once stay within this machine's 24 GB
SIGNOFF_JOBS ?= 6
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps generated layout macro test test-py signoff-run pending crossings macro-mismatch window-mismatch flow \
        flow-plot datasheet-plots clean

all: macro

include char/tables.mk
include rtl/rtl.mk

# Python packages the tests and the layout scripts import
deps:
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install -q numpy
	$(PYTHON) -c 'import gdstk' 2>/dev/null || $(PYTHON) -m pip install -q gdstk

# the drawn column's GDS and the netlists it is matched with (build/gds, build/lvs)
layout: deps
	$(PYTHON) layout/column.py

# generated netlists and decks are rebuilt and must equal the committed ones
generated:
	$(PYTHON) tools/core_gen.py | diff -u cells/core.spice -
	$(PYTHON) benches/macro_gen.py --check
	$(PYTHON) benches/slice_gen.py | diff -u benches/swing.sp -
	$(PYTHON) benches/window.py deck | diff -u benches/window.sp -
	$(PYTHON) benches/standby_gen.py | diff -u benches/standby.sp -
	$(PYTHON) benches/timing_gen.py | diff -u benches/timing.sp -
	$(PYTHON) benches/pullup_gen.py | diff -u benches/unit_pullup.sp -

macro: deps rtl generated layout
	$(SIGNOFF) sim -j 1 signoff/sram.toml macro --corner tt

test-py: deps
	$(PYTHON) -m pytest -q tests char/test_tables.py char/test_readport.py

signoff-run: rtl layout
	@status=0; for c in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$c || status=1; done; exit $$status

# the whole macro at fs and ff, 0.55 V, 70 C, and each block's shortest bench at the ten
# crossings outside the five corners (about 5 CPU hours, an hour with six runs at a time; not
# part of CI): docs/crossings.md
crossings: rtl layout
	$(PYTHON) tools/crossings.py -j 6

# the whole macro under mismatch, five seeds and the nominal devices at ss_cold and at fs_cold,
# the corners of the slowest read current and of the smallest swing, six runs at a time (about
# 7 hours of CPU, 80 minutes; not part of CI): docs/macro_mismatch.md
macro-mismatch: rtl layout
	$(PYTHON) tools/macro_mismatch.py --bench macro -j 6 --corners ss_cold,fs_cold

# the whole core's trim window under mismatch, five seeds and the nominal devices at tt and at
# fs_cold (about 3 hours of CPU, 40 minutes; not part of CI): docs/window_mismatch.md
window-mismatch: rtl layout
	$(PYTHON) tools/macro_mismatch.py --bench window -j 6 --corners tt,fs_cold

# the controller through the stock OpenROAD flow on two cores, by hand (build/flow, about
# 2 minutes); CI runs the same script as the bench flow
flow:
	NUM_CORES=2 bash flow/run.sh

# the routed controller's picture for the datasheet (docs/flow_layout.png), after make flow
flow-plot:
	$${PYTHON_EXE:-python3} flow/plot.py

# the datasheet's plots (doc/plot_*.png): the read slice over VDD and trim code, the hold
# butterfly and standby over temperature, two ngspice runs at a time under build/datasheet
# (about 15 minutes; not part of CI), drawn by KLayout
datasheet-plots: rtl layout
	$(PYTHON) tools/datasheet_plots.py simulate
	$${PYTHON_EXE:-python3} tools/datasheet_plots.py plot

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: deps rtl generated layout test-py test-rtl
	@status=0; $(MAKE) --no-print-directory signoff-run || status=1; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
