# Whitap build, benches and tests
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
# a Python with the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_DIR := build/signoff/whitap.sim.loop/spec/loop/tt

.PHONY: all deps build layout layout-plot lock pfdcp line mismatch select input-duty mux crossings flow flow-plot test

all: build

# Python packages the benches, model and plots import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# generated netlists must match their generator
build:
	$(PYTHON) scripts/gen_matrix.py
	git diff --exit-code -- circuits/matrix.spice

# drawn interpolator, written to build/interp/interp.gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_interp.py

# picture of the drawn interpolator for doc/
layout-plot: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/interp/interp.gds doc/interp_layout.png

# typical closed-loop lock and its plot
lock: deps build
	signoff sim signoff/whitap.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOOP_DIR)/lock.csv doc/lock_transient.png

# pump and detector overlap at ss, recorded in the README
pfdcp:
	signoff sim signoff/whitap.toml pfdcp --corner ss

line:
	signoff sim signoff/whitap.toml line

# the mismatch bench, every corner and its five samples, outside CI (11 to 14 core-minutes a sample)
mismatch: deps build
	signoff sim signoff/long/whitap.toml mismatch -j 7

# the select check (phase 5 between sel 5 and sel 21), every corner and five samples, outside CI (about 5 core-minutes a run)
select: deps build
	signoff sim signoff/long/whitap.toml select --samples 5 -j 4

# the mismatch bench at 47% and 53% reference duty, two samples a corner, outside CI
input-duty: deps build
	signoff sim signoff/long/whitap.toml duty47 duty53 --samples 2 -j 4

# the mux development bench, every corner and sample, outside CI (a line run of 4 to 5 and a replay of about 3.3 core-minutes a sample)
mux: deps build
	signoff sim signoff/long/whitap.toml mux

# the loop at ff and 105 C at both ends of the supply, outside CI (about 30 core-minutes a run)
crossings: deps build layout
	signoff sim signoff/long/whitap.toml loop --corner ff --at temp=105 --at vdd=1.14,1.26 -j 2

# the logic through the stock ORFS flow, routed block in build/flow/results/ihp-sg13g2/whitap_logic/base/6_final.gds
flow:
	$(PYTHON) -m whitap.flow

# picture of the routed logic for doc/
flow-plot: flow
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/flow/results/ihp-sg13g2/whitap_logic/base/6_final.gds doc/logic_layout.png --width 600

# The block configurations run beside whitap.toml on one core at low priority, so they take
# only what its long ss loop run leaves idle and add little to the wall time.
test: deps build layout
	$(PYTHON) -m pytest -q tests
	@status=0; pids=""; \
	for config in $(filter-out signoff/whitap.toml,$(CONFIGS)); do \
		nice -n 19 signoff run $$config -j 1 > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/whitap.toml 2>&1 | tee build/signoff-whitap.log || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out signoff/whitap.toml,$(CONFIGS)); do cat build/signoff-$$(basename $$config .toml).log; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; echo; \
	for config in $(CONFIGS); do tail -n 1 build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status
