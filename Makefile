SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build tone powerdown buffer-loop bias-startup test unit signoff clean

all: build

include logic/logic.mk

build: sequencer-cosim layout

# benches, one corner
tone powerdown: build
	signoff sim signoff/beitone.toml $@ --corner $(CORNER)

buffer-loop:
	signoff sim signoff/beitone.toml buffer_loop --corner $(CORNER)

bias-startup:
	signoff sim signoff/beitone.toml bias_startup --corner $(CORNER)

# block benches at the crossings of the corner ranges, outside ci, one core a worker
CROSSINGS_WORKERS ?= 2

.PHONY: crossings
crossings: build
	$(PYTHON) benches/crossings.py --workers $(CROSSINGS_WORKERS)

# drawn core from the kit's pcells; the pcell loader writes under TMPDIR, so the rule gives it its own
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: build/layout/core.gds

# doc/core_layout.png is committed; this renders it again from the built GDS
.PHONY: layout-plot
layout-plot: build/layout/core.gds
	$(KLAYOUT_PYTHON) layout/render.py

build/layout/core.gds: layout/core.py model/ladder.py
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(KLAYOUT_PYTHON) layout/core.py

# tests, then sign-off of every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
