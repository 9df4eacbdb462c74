# ------------------------------------------------------------------------------
# Makefile             onaratiopulse build, run and test targets
# ------------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
SIGNOFF    ?= signoff
CONFIGS := signoff/onaratiopulse.toml signoff/core.toml
export PYTHONPATH := $(CURDIR)

.PHONY: setup layout run test pytest signoff pending review-r1 review-r2 review-r3 clean

# ------------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------------
setup: build/.setup

build/.setup:
	$(PYTHON) -m pip install -q pytest matplotlib
	mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# layout: the drawn core, built from its script
# ------------------------------------------------------------------------------
layout: build/layout/core.gds

# Bytecode stays out of the kit's tree.
build/layout/core.gds: layout/core.py
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) layout/core.py

# ------------------------------------------------------------------------------
# main job: the channel at typical, rate against ratio
# ------------------------------------------------------------------------------
run: setup
	$(SIGNOFF) sim signoff/onaratiopulse.toml function --corner tt

# ------------------------------------------------------------------------------
# tests: sign-off of every configuration, open items, unit tests
# ------------------------------------------------------------------------------
test: setup layout
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "==== unit tests"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

pending:
	@echo "==== open items (signoff/pending)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# design-review runs
# ------------------------------------------------------------------------------
review-r1: setup
	$(SIGNOFF) sim signoff/core.toml core_dc --corner tt
	$(SIGNOFF) sim signoff/core.toml core_dc --corner ss_cold
	$(SIGNOFF) sim signoff/core.toml core_dc --corner ff_hot

review-r2: setup
	$(SIGNOFF) sim review/review.toml r2_loop_op --corner ff_hot --at vdd=1.14,1.26
	$(SIGNOFF) sim review/review.toml r2_loop_op --corner ss_cold --at vdd=1.14,1.26

review-r3: setup
	$(SIGNOFF) sim review/review.toml r3_diodes --corner tt
	$(SIGNOFF) sim review/review.toml r3_diodes --corner ff_hot

clean:
	rm -rf build
