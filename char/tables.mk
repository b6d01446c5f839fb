# Device tables: char/tables/*.csv and docs/device-tables.md from plain ngspice runs in build/char
TABLES_PYTHON ?= python3
TABLES_JOBS ?= 3

.PHONY: tables tables-test

tables:
	$(TABLES_PYTHON) char/tables.py --jobs $(TABLES_JOBS)

tables-test:
	$(TABLES_PYTHON) -m pytest -q char/test_tables.py
