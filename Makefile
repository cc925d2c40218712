# keeprail model targets

JOBS ?= 3
PYTHON ?= python3
SKIP_RAILS ?=

.PHONY: setup generate demo sweeps table table-commit test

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

# python packages
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# tap-plan netlists
generate:
	$(PYTHON) ip/gen_taps.py

# whole circuit converting at 0.6, 0.8, 0.9 and 1.2 V, typical corner
demo: setup
	signoff sim signoff/keeprail.toml convert --corner tt

test: setup
	$(PYTHON) -m pytest -q tests
