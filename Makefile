# ------------------------------------------------------------------------------
# Makefile             onaratiopulse build, run and test targets
# ------------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
SIGNOFF    ?= signoff
CONFIGS    := onaratiopulse crossed core integrator comparator oneshot channel
export PYTHONPATH := $(CURDIR)

.PHONY: setup run test pytest signoff pending $(CONFIGS:%=signoff-%) layout layout-plot latchup extract leaves flow flow-plot mismatch-corners \
        crossed-benches mismatch-tt trimmed-drift datasheet-runs model-records datasheet-plots characteristics counter cosim review-r1 \
        review-r2 review-r3 review-loop pin-levels review-budgets clean

# ------------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------------
setup: build/.setup

build/.setup:
	$(PYTHON) -m pip install -q pytest matplotlib
	mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# drawn blocks: GDS from each script, then the merged extraction that the
# channel configurations simulate
# ------------------------------------------------------------------------------
DRAWN := core integrator comparator oneshot

layout: $(DRAWN:%=build/layout/%.gds) build/layout/channel.gds

# Bytecode stays out of the kit's tree.
build/layout/%.gds: layout/%.py layout/drawing.py
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) layout/$*.py

# The kit's latch-up rule LU.b on every part of the N+ Activ, which the kit's
# deck judges shape by shape (layout/latchup.py)
latchup: layout
	$(PYTHON_EXE) layout/latchup.py $(DRAWN:%=build/layout/%.gds) build/layout/channel.gds

layout-plot: build/layout/core.gds build/layout/channel.gds
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) layout/plot_core.py
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) layout/plot_channel.py

extract: leaves build/extracted/channel_merged.spice

leaves: $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/core_merged.spice: spice/pd_mirror.spice spice/tl_loop.spice spice/trim_dac.spice spice/bias.spice

build/extracted/%_merged.spice: build/layout/%.gds spice/%.spice
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) -m onaratiopulse.extraction build/extracted/$*.spice $@

# The channel macro places the four blocks' layouts. Its configuration names
# the merged netlist, which signoff extract would read back, so the rule
# passes an empty one.
build/layout/channel.gds: $(DRAWN:%=build/layout/%.gds)

build/extracted/channel_merged.spice: build/layout/channel.gds $(wildcard spice/*.spice)
	$(SIGNOFF) extract -D extracted= signoff/channel.toml channel
	$(PYTHON) -m onaratiopulse.extraction build/extracted/channel.spice $@

# ------------------------------------------------------------------------------
# window counter: stock flow, timing at slow and fast, route and KLayout DRC
# ------------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run_flow.py

flow-plot:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) flow/plot_layout.py

# ------------------------------------------------------------------------------
# main job: the channel at typical, rate against ratio
# ------------------------------------------------------------------------------
run: setup extract
	$(SIGNOFF) sim signoff/onaratiopulse.toml function --corner tt

# ------------------------------------------------------------------------------
# tests: sign-off of every configuration, open items, unit tests
# ------------------------------------------------------------------------------
# The configurations run side by side, so that the cores stay busy while the
# longest transients finish. Each gets a share of the cores; the shares add up
# to more than the machine has, because the short configurations end early.
CORES_onaratiopulse := 8
CORES_crossed       := 6
CORES_core          := 2
CORES_channel       := 3

test: setup extract
	@status=0; \
	echo "==== latch-up, every part of N+ Activ (LU.b)"; \
	$(MAKE) --no-print-directory latchup || status=1; \
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target \
	    $(CONFIGS:%=signoff-%) || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "==== unit tests"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# The runs leave make's job server behind: the flow bench calls the stock
# OpenROAD flow's own make, whose steps must run in order.
$(CONFIGS:%=signoff-%): signoff-%:
	@echo "==== signoff run signoff/$*.toml"
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(SIGNOFF) run -j $(or $(CORES_$*),2) signoff/$*.toml

pending:
	@echo "==== open items (signoff/pending)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# records too long for CI: 30 seeded mismatch samples at both cap corners, with
# the headroom of the trim span
# ------------------------------------------------------------------------------
mismatch-corners: setup extract
	@status=0; \
	for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/onaratiopulse.toml mismatch --corner $$corner --samples 30 -j 8 \
	        --out build/mismatch_$$corner || status=1; \
	    $(PYTHON) -m onaratiopulse.trimspan build/mismatch_$$corner $$corner 30 || status=1; \
	done; \
	exit $$status

mismatch-tt: setup extract
	$(SIGNOFF) sim signoff/onaratiopulse.toml mismatch --corner tt --samples 30 -j 8 --out build/mismatch_tt

# 30 seeded samples at typical, each trimmed at 27 C and run at 0 and 70 C on
# the schematic. The summary runs even when a sample fails, and either failure
# fails the target.
trimmed-drift: setup extract
	@status=0; \
	$(SIGNOFF) sim signoff/onaratiopulse.toml trimmed_drift --corner tt --samples 30 -j 3 \
	    --out build/trimmed_drift || status=1; \
	$(PYTHON) -m onaratiopulse.driftsummary build/trimmed_drift 30 || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# datasheet: bench runs at the three corners, model records and curves
# ------------------------------------------------------------------------------
datasheet-runs: setup extract
	$(SIGNOFF) sim signoff/onaratiopulse.toml channel model --corner tt,ss_cold,ff_hot -j 6 --out build/datasheet
	$(SIGNOFF) sim signoff/onaratiopulse.toml temperature --corner tt --out build/datasheet_temperature

# Linearity over the full grid, trim statistics of 1000 instances and window-code
# histograms, all on the model; needs datasheet-runs and mismatch-tt. After a
# whole sign-off run, MODEL_RUN, MISMATCH_RUN and TEMPERATURE_RUN may all name
# build/signoff/onaratiopulse instead.
MODEL_RUN       ?= build/datasheet
MISMATCH_RUN    ?= build/mismatch_tt
TEMPERATURE_RUN ?= build/datasheet_temperature

model-records:
	$(PYTHON) -m onaratiopulse.records $(MODEL_RUN) $(MISMATCH_RUN) doc

datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py $(MODEL_RUN) $(TEMPERATURE_RUN) doc

characteristics:
	$(PYTHON) doc/characteristics.py build/signoff doc/characteristics.rst

# every crossed corner: the trimmed grid, every loop's margin and the core alone
CROSSED := ss_cold_high,ff_hot_low,sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high,fs_cold_low
CROSSED := $(CROSSED),fs_cold_high,fs_hot_low,fs_hot_high,ff_hot_rc_wcs,ss_cold_rc_bcs,sf_hot_low_rw_cb

crossed-benches: setup extract
	$(SIGNOFF) sim signoff/crossed.toml channel stability core_dc --corner $(CROSSED) \
	    --out build/crossed_benches

# ------------------------------------------------------------------------------
# window counter: lint and testbenches by hand, then the channel's PULSE into
# the counter through d_cosim, one 16-cycle window at typical
# ------------------------------------------------------------------------------
counter:
	$(PYTHON) benches/counter.py

# The wrapper goes first, so that the counter takes its timescale.
build/cosim/counter_cosim.vvp: benches/counter_cosim.sv rtl/window_counter.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

cosim: setup extract build/cosim/counter_cosim.vvp
	$(SIGNOFF) sim benches/cosim.toml cosim --corner tt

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

# loop, mirror and leakage terms of the trimmed grid, on the core alone
review-loop: setup
	$(SIGNOFF) sim review/review.toml loop_terms --corner tt,ss_cold,ff_hot -j 3 --out build/review_loop

# VREF load, IREF and anode levels and the TRIM threshold, for the datasheet
pin-levels: setup
	$(SIGNOFF) sim review/review.toml pin_levels --corner tt,ss_cold,ff_hot -j 3 --out build/pin_levels

# comparator delay and power, one-shot logic delay, on the detector testbench
review-budgets: setup
	$(SIGNOFF) sim review/review.toml comparator_delay comparator_power oneshot_delay \
	    --corner tt,ss_cold,ff_hot -j 3 --out build/review_budgets

clean:
	rm -rf build
