# Impelo build and checks.

PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export IMPELO_PYTHON := $(abspath $(PY))
export PYTHONPATH := $(abspath .)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# The drawn pump stays out until its lvs matches and the pump bench runs on its extraction.
CONFIGS := $(filter-out signoff/cp.toml,$(CONFIGS))

.PHONY: all venv layout tables lock lock-long relock logic crossings check test signoff clean

all: venv

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The pump's drawing, and its picture in doc/
layout: venv
	mkdir -p build/layout
	$(PY) layout/cp.py build/layout/cp.gds doc/cp_layout.png

# Device tables for sizing, at tt
tables: venv
	$(PY) benches/tables.py build/tables

# Transistor loop at typical, with the lock-transient plot
LOCK_RUN := build/signoff/impelo.sim.lock/spec/lock/tt
lock: venv
	signoff sim signoff/impelo.toml lock --corner tt
	$(PY) benches/lock_plot.py $(LOCK_RUN) build/lock/lock.png
	@echo "plot: build/lock/lock.png"

# The lock bench's deck run on for 6 us, once and outside CI, for the settled
# phase error: at typical beside the lock bench's tracking figures, and at the
# two far corners at the ends of the range
LOCK_LONG_RUNS ?= tt sf_cold fs_hot
lock-long: venv
	signoff sim signoff/impelo.toml lock --corner tt
	echo $(LOCK_LONG_RUNS) | xargs -P 3 -n 1 $(PY) benches/lock_long.py --run
	@echo "figures: build/lock_long/*/lock_long.txt"

# Whole transistor relock after a long standby beside the model, once and outside CI
RELOCK_CORNERS ?= tt ss_hot
relock: venv
	signoff sim signoff/impelo.toml model --corner $(shell echo $(RELOCK_CORNERS) | tr ' ' ',')
	echo $(RELOCK_CORNERS) | xargs -P 2 -n 1 $(PY) benches/relock.py

# Control logic: synthesis, reset test and the cocotb cases around the loop plant
logic: venv
	signoff sim signoff/impelo.toml logic --corner tt

# Each block's shortest bench at the range crossings, once and outside CI
CROSSING_JOBS ?= 4
crossings: venv
	$(PY) benches/crossings.py --list | xargs -P $(CROSSING_JOBS) -n 2 $(PY) benches/crossings.py --run
	$(PY) benches/crossings.py
	@echo "table: doc/crossings.rst"

test: venv
	$(PY) -m pytest -q tests

# At most six benches at once. With every core busy a bench's CPU seconds
# grew by up to a third on the 8-core machines here, which overstates what a
# 2-core machine spends, and four at once left the run over 30 minutes.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))
signoff: venv
	@for config in $(CONFIGS); do echo "signoff run -j $(SIGNOFF_JOBS) $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
