# Device tables: char/tables/*.csv and docs/device-tables.md from plain ngspice runs in build/char
TABLES_PYTHON ?= python3
TABLES_JOBS ?= 3

.PHONY: tables tables-test

tables:
	$(TABLES_PYTHON) char/tables.py --jobs $(TABLES_JOBS)

tables-test:
	$(TABLES_PYTHON) -m pytest -q char/test_tables.py

# Monte Carlo of the read port and the read buffer's first stage: char/tables/readport_mc.csv,
# char/tables/stage1_mc.csv and docs/read-port.md (about 15 minutes at two runs at a time)
READPORT_JOBS ?= 2

.PHONY: readport readport-test

readport:
	$(TABLES_PYTHON) char/readport.py --jobs $(READPORT_JOBS)

readport-test:
	$(TABLES_PYTHON) -m pytest -q char/test_readport.py
