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

.PHONY: all build test signoff clean crossings fast-toggle mismatch-1msps decision-cm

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

# Decision time against tap level on the schematic comparator, one corner at a
# time. The deck is plain ngspice, so the corner's model lines are written here.
MODELS       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI         := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
DCM          := $(SWEEP_LOGS)/decision_cm
DCM_tt       := tt   typ 27  1.2
DCM_slow     := ss   wcs -40 1.08
DCM_fast     := ff   bcs 85  1.32

decision-cm: | $(SWEEP_LOGS)
	mkdir -p $(DCM)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	    'osdi $(OSDI)/psp103.osdi' 'osdi $(OSDI)/r3_cmc.osdi' \
	    "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > $(DCM)/.spiceinit
	set -o pipefail; for corner in tt slow fast; do \
	    case $$corner in tt) set -- $(DCM_tt);; slow) set -- $(DCM_slow);; fast) set -- $(DCM_fast);; esac; \
	    printf '%s\n' ".lib $(MODELS)/cornerMOSlv.lib mos_$$1" ".lib $(MODELS)/cornerRES.lib res_$$2" \
	        ".lib $(MODELS)/cornerCAP.lib cap_$$2" ".lib $(MODELS)/cornerDIO.lib dio_$$1" \
	        ".temp $$3" ".param vdd=$$4 vrefp=1.05 vrefn=0.55" ".option reltol=1e-4 method=gear" > $(DCM)/$$corner.inc; \
	    echo "== $$corner"; \
	    (cd $(DCM) && ngspice -b $(CURDIR)/benches/decision_cm.sp $$corner.inc) 2>&1 | grep '^pair'; \
	done | tee $(DCM)/decision_cm.log

$(SWEEP_LOGS):
	mkdir -p $@

clean:
	rm -rf build
