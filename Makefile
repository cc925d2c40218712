# keeprail targets

JOBS ?= 3
PYTHON ?= python3
SKIP_RAILS ?=

.PHONY: help setup generate layout demo test sweeps crossings decode plots table table-commit

# print this list
help:
	@echo "make TARGET, from the project's root:"
	@awk '/^# / { text = substr($$0, 3); next } /^[a-z][a-z-]*:/ && text { sub(/:.*/, "", $$1); printf "  %-13s %s\n", $$1, text } { text = "" }' $(firstword $(MAKEFILE_LIST))

# run the whole circuit at 0.6, 0.8, 0.9 and 1.2 V, typical corner (about 20 minutes, results in build/demo)
demo: setup layout
	$(PYTHON) bench/demo.py

# test the measurement code and scripts
test: setup
	$(PYTHON) -m pytest -q tests

# install the Python packages
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# draw every analog block into build/gds
layout:
	$(PYTHON) layout/eventgen.py
	$(PYTHON) layout/eg_control.py
	$(PYTHON) layout/start_tree.py
	$(PYTHON) layout/delay_line.py
	$(PYTHON) layout/stop_tree.py
	$(PYTHON) layout/capture_bank.py

# write the tap-plan netlists from ip/gen_taps.py
generate:
	$(PYTHON) ip/gen_taps.py

# run the corner, temperature and rail sweeps, outside CI (about 25 minutes)
sweeps:
	$(PYTHON) model/sweeps.py --jobs $(JOBS) sweeps $(foreach v,$(SKIP_RAILS),--skip-rail $(v))

# run each block's shortest bench at the crossings, outside CI (about 40 minutes on 4 cores, results in build/crossings)
crossings: layout
	$(PYTHON) bench/crossings.py --jobs 4

# rebuild the model's typical decode at tt and 25 C into model/decode.csv (about 2 minutes on 8 cores)
decode: layout
	rm -rf build/model/decode
	-signoff sim signoff/keeprail.toml model --corner tt --at temp=25 -j 1 --out build/model/decode
	$(PYTHON) model/keeprail_model.py commit-decode build/model/decode

# run the model at every corner and temperature, then draw the datasheet's plots (about 20 minutes on 8 cores)
plots: layout
	-signoff sim signoff/keeprail.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 3 --out build/datasheet
	$(PYTHON) doc/plots.py build/datasheet

# build the transfer table for the sign-off corners in build/model, on the extracted blocks
table: layout
	signoff extract signoff/keeprail.toml eg_core eg_control delay_line capture_bank
	$(PYTHON) model/sweeps.py --jobs $(JOBS) table

build/model/transfer.csv: layout
	signoff extract signoff/keeprail.toml eg_core eg_control delay_line capture_bank
	$(PYTHON) model/sweeps.py --jobs $(JOBS) table

# copy the built table over the committed one
table-commit: build/model/transfer.csv
	$(PYTHON) model/sweeps.py commit
