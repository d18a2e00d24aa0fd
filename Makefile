SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build tone powerdown buffer-loop bias-startup test unit signoff clean

all: build

include logic/logic.mk

build: sequencer-cosim layout flow flow-diff

# benches, one corner, no mismatch samples
tone powerdown: build
	signoff sim signoff/beitone.toml $@ --corner $(CORNER) --samples 0

# beitone_diff's benches, one corner
.PHONY: tone-diff powerdown-diff
tone-diff powerdown-diff: build
	signoff sim signoff/beitone_diff.toml $(subst -,_,$@) --corner $(CORNER) --samples 0

# the tone bench's 16 fixed mismatch samples at tt
MISMATCH_WORKERS ?= 2

.PHONY: tone-mismatch
tone-mismatch: build
	signoff sim signoff/beitone.toml tone --corner tt --samples 16 -j $(MISMATCH_WORKERS) --out build/tone_mismatch

buffer-loop:
	signoff sim signoff/beitone.toml buffer_loop --corner $(CORNER)

bias-startup:
	signoff sim signoff/beitone.toml bias_startup --corner $(CORNER)

# behavioural models against the whole circuits at one corner
.PHONY: model model-diff
model: build
	signoff sim signoff/beitone.toml model --corner $(CORNER) --samples 0

model-diff: build
	signoff sim signoff/beitone_diff.toml model --corner $(CORNER) --samples 0

# 1000-draw yield of both models at tt, outside ci; doc/yield.rst, its plot and model/spread.json, the
# spread that beitone_diff's model bench draws with in ci, are committed
YIELD := build/yield
YIELD_RUN = make yield on commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo ' with uncommitted changes')

.PHONY: yield
yield: build
	signoff sim signoff/beitone.toml model --corner tt --samples 0 --out $(YIELD)/model
	signoff sim signoff/beitone.toml model --corner tt --samples 2 -j 2 --out $(YIELD)/model_samples
	signoff sim signoff/beitone.toml buffer_dc --corner tt --samples 16 --out $(YIELD)/buffer_dc
	signoff sim signoff/beitone_diff.toml model --corner tt --samples 0 --out $(YIELD)/model_diff
	signoff sim signoff/beitone_diff.toml model --corner tt --samples 2 -j 2 --out $(YIELD)/model_diff_samples
	$(PYTHON) model/draws.py $(YIELD)/model/spec/model/tt/parameters.json $(YIELD)/buffer_dc/spec/buffer_dc \
		--samples $(YIELD)/model_samples/spec/model/tt_sample_*/parameters.json \
		--differential $(YIELD)/model_diff/spec/model/tt/parameters.json \
		--differential-samples $(YIELD)/model_diff_samples/spec/model/tt_sample_*/parameters.json \
		--run "$(YIELD_RUN)" --record doc/yield.rst --plot doc/yield.png --spread model/spread.json

# the model bench at every corner, with the extracted core and with the schematic, and the tone
# bench with the core's wire resistance, then beitone_diff's tone both ways, outside ci; the
# datasheet's tables of views and their plots are committed
VIEWS := build/views
VIEWS_RUN = make views on commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo ' with uncommitted changes')

# the stamp is passed down because the first part rewrites committed files before the second starts,
# and the parts run one after the other to keep three ngspice at most
.PHONY: views views-beitone views-diff
views: build
	$(MAKE) views-beitone VIEWS_RUN="$(VIEWS_RUN)"
	$(MAKE) views-diff VIEWS_RUN="$(VIEWS_RUN)"

views-beitone: build
	signoff sim signoff/beitone.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(VIEWS)/extracted
	signoff sim signoff/beitone.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --schematic --out $(VIEWS)/schematic
	signoff sim signoff/beitone.toml tone --corner tt,ss_cold,ff_hot --samples 0 -j 3 -D core_parasitics=rc --out $(VIEWS)/wires
	$(PYTHON) model/plot_views.py $(VIEWS) --run "$(VIEWS_RUN)" --table doc/views.rst --plot doc/thd_corners.png
	$(PYTHON) model/measure/plot_tone.py $(VIEWS)/extracted/spec/model/tt/tone.raw doc/tone_tt.png doc/wakeup_tt.png \
		"tone, tt, extracted core ($(VIEWS_RUN))"

# beitone_diff with core_diff extracted with capacitance alone and with its wire resistance too,
# the cpu time of each run in $(VIEWS)/cpu
views-diff: build
	mkdir -p $(VIEWS)/cpu
	/usr/bin/time -f "diff_c %U s user %S s system" -o $(VIEWS)/cpu/diff_c.txt \
		signoff sim signoff/beitone_diff.toml tone_diff --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(VIEWS)/diff_c
	/usr/bin/time -f "diff_wires %U s user %S s system" -o $(VIEWS)/cpu/diff_wires.txt \
		signoff sim signoff/beitone_diff.toml tone_diff --corner tt,ss_cold,ff_hot --samples 0 -j 3 -D core_parasitics=rc --out $(VIEWS)/diff_wires
	$(PYTHON) model/plot_views_diff.py $(VIEWS) --run "$(VIEWS_RUN)" --table doc/views_diff.rst --plot doc/tone_diff_tt.png

# block benches at the crossings of the corner ranges, outside ci, one core a worker
CROSSINGS_WORKERS ?= 2

.PHONY: crossings
crossings: build
	$(PYTHON) benches/crossings.py --workers $(CROSSINGS_WORKERS)

# drawn core from the kit's pcells; the pcell loader writes under TMPDIR, so the rule gives it its own
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: build/layout/core.gds build/layout/core_diff.gds

# doc/core_layout.png and doc/core_diff_layout.png are committed; this renders them again from the built GDS
.PHONY: layout-plot
layout-plot: build/layout/core.gds build/layout/core_diff.gds
	$(KLAYOUT_PYTHON) layout/render.py

# one run of the script draws both cores
build/layout/core.gds build/layout/core_diff.gds &: layout/core.py model/ladder.py
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(KLAYOUT_PYTHON) layout/core.py

# wire in series with each ladder segment between its taps' read-out points, from the rc extraction.
# WIRE_OHM in model/ladder.py and MID_WIDTH in layout/core.py are taken from it.
.PHONY: wire-ohm
wire-ohm: build/layout/core.gds
	signoff extract signoff/core.toml core -j 2
	$(PYTHON) layout/wire_ohm.py build/extracted/core.spice

# tests, then sign-off of every configuration, each run's CPU time in build/cpu
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build/cpu
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		/usr/bin/time -f "$$config %U s user %S s system" -o build/cpu/$$(basename $$config .toml).txt \
			signoff run $$config || status=1; \
	done; echo "== CPU time of each signoff run"; cat build/cpu/*.txt; exit $$status

clean:
	rm -rf build
