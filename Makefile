# ============================================================================
# Makefile   Build, tests and sign-off of the LATIF converter
# ============================================================================

PYTHON ?= python3
export TMPDIR ?= /tmp

include Makefile.encoder

SWEEPS       := sweeps/latif_sweeps.toml
SWEEP_LOGS   := build/sweeps
CROSSINGS    := ff_low,ss_bcs,ff_wcs
CROSS_BENCHES := sample clock resolve convert

.PHONY: all build test signoff clean crossings fast-toggle mismatch-1msps

all: signoff

build: encoder

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	cat signoff/pending
	signoff run signoff/latif.toml

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

# Each block's shortest bench at the crossings of the specification's ranges
crossings: build | $(SWEEP_LOGS)
	signoff sim -j 8 --out $(SWEEP_LOGS)/crossings $(SWEEPS) $(CROSS_BENCHES) --corner $(CROSSINGS) --at fast=1 \
	    2>&1 | tee $(SWEEP_LOGS)/crossings.log

fast-toggle: build | $(SWEEP_LOGS)
	signoff sim --out $(SWEEP_LOGS)/fast_toggle $(SWEEPS) fast_toggle --corner tt 2>&1 | tee $(SWEEP_LOGS)/fast_toggle.log

mismatch-1msps: build | $(SWEEP_LOGS)
	signoff sim -j 8 --out $(SWEEP_LOGS)/mismatch_1msps $(SWEEPS) mismatch --corner tt --samples 8 --at fast=0 \
	    2>&1 | tee $(SWEEP_LOGS)/mismatch-1msps.log

$(SWEEP_LOGS):
	mkdir -p $@

clean:
	rm -rf build
