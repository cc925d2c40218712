# keeprail model targets

JOBS ?= 3
PYTHON ?= python3
SKIP_RAILS ?=

.PHONY: sweeps table table-commit test

# corner, temperature and rail sweeps, outside CI
sweeps:
	$(PYTHON) model/sweeps.py --jobs $(JOBS) sweeps $(foreach v,$(SKIP_RAILS),--skip-rail $(v))

# transfer table for the sign-off corners
table:
	$(PYTHON) model/sweeps.py --jobs $(JOBS) table

build/model/transfer.csv:
	$(PYTHON) model/sweeps.py --jobs $(JOBS) table

# copy the built table over the committed one
table-commit: build/model/transfer.csv
	$(PYTHON) model/sweeps.py commit

test:
	$(PYTHON) -m pytest -q tests
