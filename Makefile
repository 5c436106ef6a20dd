# ============================================================================
# Makefile   Build, tests and sign-off of the LATIF converter
# ============================================================================

PYTHON ?= python3
SHELL  := /bin/bash
export TMPDIR ?= /tmp

include Makefile.encoder
include Makefile.layout

SWEEPS       := sweeps/latif_sweeps.toml
SWEEP_LOGS   := build/sweeps
CROSSINGS    := ff_low,ss_bcs,ff_wcs
CROSS_BENCHES := sample clock resolve convert
# Two ngspice processes at most, because the cores are shared
SWEEP_JOBS   := 2

.PHONY: all build test signoff clean crossings fast-toggle mismatch-1msps plots

all: signoff

build: encoder layout

test: build
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them fails.
signoff: build
	cat signoff/pending
	status=0; for config in signoff/latif_tcomp.toml signoff/latif_slice.toml signoff/latif.toml; do \
		signoff run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

# Each block's shortest bench at the crossings of the specification's ranges
# pipefail keeps a failed run failed through tee. The rows set fast=1 where a
# bench reads it, since the clock deck has no mode input.
crossings: build | $(SWEEP_LOGS)
	set -o pipefail; signoff sim -j $(SWEEP_JOBS) --out $(SWEEP_LOGS)/crossings $(SWEEPS) $(CROSS_BENCHES) --corner $(CROSSINGS) \
	    2>&1 | tee $(SWEEP_LOGS)/crossings.log

fast-toggle: build | $(SWEEP_LOGS)
	set -o pipefail; signoff sim -j 1 --out $(SWEEP_LOGS)/fast_toggle $(SWEEPS) fast_toggle --corner tt 2>&1 | tee $(SWEEP_LOGS)/fast_toggle.log

mismatch-1msps: build | $(SWEEP_LOGS)
	set -o pipefail; signoff sim -j $(SWEEP_JOBS) --out $(SWEEP_LOGS)/mismatch_1msps $(SWEEPS) mismatch --corner tt --samples 8 --at fast=0 \
	    2>&1 | tee $(SWEEP_LOGS)/mismatch-1msps.log

# Datasheet plots from a recorded run's spec folder (characterise, pair and
# mismatch), by default the last `make signoff`
PLOT_RUN ?= build/signoff/latif/spec
plots:
	$(PYTHON) doc/figures/plots.py $(PLOT_RUN)

$(SWEEP_LOGS):
	mkdir -p $@

clean:
	rm -rf build
