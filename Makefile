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

.PHONY: all build test signoff clean crossings fast-toggle mismatch-1msps noise plots decision-cm tc-monotonic power-split decision-slice

all: signoff

build: encoder layout

test: build
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them fails.
# The two drawn cells run beside the converter, whose benches leave cores
# idle near their end; their logs are printed once all three are done.
SIGNOFF_LOGS := build/signoff-logs

signoff: build
	cat signoff/pending
	mkdir -p $(SIGNOFF_LOGS)
	status=0; \
	signoff run signoff/latif_tcomp.toml > $(SIGNOFF_LOGS)/latif_tcomp.log 2>&1 & tcomp=$$!; \
	signoff run signoff/latif_slice.toml > $(SIGNOFF_LOGS)/latif_slice.log 2>&1 & slice=$$!; \
	signoff run signoff/latif.toml || status=1; \
	wait $$tcomp || status=1; \
	wait $$slice || status=1; \
	cat $(SIGNOFF_LOGS)/latif_tcomp.log $(SIGNOFF_LOGS)/latif_slice.log; \
	exit $$status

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

# Noise estimate from .noise at the sign-off corners, one ngspice at a time
# Each corner folder gets the kit libraries, temperature and supplies of the
# signoff header, and a .spiceinit that loads the kit's OSDI models.
NOISE_LOGS    := build/noise
NOISE_MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
NOISE_OSDI    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
NOISE_CORNERS := tt slow fast
noise_tt      := mos_tt res_typ cap_typ hbt_typ dio_tt 27  1.2
noise_slow    := mos_ss res_wcs cap_wcs hbt_wcs dio_ss -40 1.08
noise_fast    := mos_ff res_bcs cap_bcs hbt_bcs dio_ff 85  1.32

noise:
	mkdir -p $(NOISE_LOGS)
	set -o pipefail; { status=0; for corner in $(NOISE_CORNERS); do \
		folder=$(NOISE_LOGS)/$$corner; mkdir -p $$folder; \
		set -- $$(case $$corner in tt) echo $(noise_tt);; slow) echo $(noise_slow);; fast) echo $(noise_fast);; esac); \
		{ echo "* $$corner: $$1, $$7 V, $$6 C, res $$2, cap $$3"; \
		  echo ".lib $(NOISE_MODELS)/cornerMOSlv.lib $$1"; \
		  echo ".lib $(NOISE_MODELS)/cornerMOShv.lib $$1"; \
		  echo ".lib $(NOISE_MODELS)/cornerRES.lib $$2"; \
		  echo ".lib $(NOISE_MODELS)/cornerCAP.lib $$3"; \
		  echo ".lib $(NOISE_MODELS)/cornerHBT.lib $$4"; \
		  echo ".lib $(NOISE_MODELS)/cornerDIO.lib $$5"; \
		  echo ".temp $$6"; \
		  echo ".param vdd=$$7 vrefp=1.05 vrefn=0.55"; } > $$folder/noise_corner.spice; \
		{ echo "set ng_nomodcheck"; \
		  for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(NOISE_OSDI)/$$model.osdi"; done; \
		  echo "setcs sourcepath = ( \$$sourcepath $(CURDIR) )"; } > $$folder/.spiceinit; \
		(cd $$folder && ngspice -b $(CURDIR)/benches/noise.sp > noise.log 2>&1) || status=1; \
		grep -q "^worst_uv = " $$folder/noise.log || status=1; \
		echo "== $$corner"; grep -E "^[a-z0-9_]+ = " $$folder/noise.log; \
	done; exit $$status; } 2>&1 | tee $(NOISE_LOGS)/noise.log

# Datasheet plots from a recorded run's spec folder (characterise, pair and
# mismatch), by default the last `make signoff`
PLOT_RUN ?= build/signoff/latif/spec
plots:
	$(PYTHON) doc/figures/plots.py $(PLOT_RUN)

# Decision time against tap level on the schematic comparator, one corner at a
# time. The deck is plain ngspice, so the corner's model lines are written here.
MODELS       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI         := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
DCM          := $(SWEEP_LOGS)/decision_cm
DCM_tt       := tt   typ 27  1.2
DCM_slow     := ss   wcs -40 1.08
DCM_fast     := ff   bcs 85  1.32

# decision-slice times the extracted slice of the last latif_slice sign-off run
SLICE_NETLIST := build/signoff/latif_slice/netlists/latif_slice.spice
decision-cm:    DCM_DECK := decision_cm
decision-slice: DCM_DECK := decision_slice
decision-slice: DCM      := $(SWEEP_LOGS)/decision_slice

decision-cm decision-slice: | $(SWEEP_LOGS)
	$(if $(filter decision-slice,$@),test -s $(SLICE_NETLIST) || { echo "no $(SLICE_NETLIST): run signoff run signoff/latif_slice.toml --only pex"; exit 1; })
	mkdir -p $(DCM)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	    'osdi $(OSDI)/psp103.osdi' 'osdi $(OSDI)/r3_cmc.osdi' \
	    "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > $(DCM)/.spiceinit
	set -o pipefail; { status=0; for corner in tt slow fast; do \
	    case $$corner in tt) set -- $(DCM_tt);; slow) set -- $(DCM_slow);; fast) set -- $(DCM_fast);; esac; \
	    printf '%s\n' ".lib $(MODELS)/cornerMOSlv.lib mos_$$1" ".lib $(MODELS)/cornerRES.lib res_$$2" \
	        ".lib $(MODELS)/cornerCAP.lib cap_$$2" ".lib $(MODELS)/cornerDIO.lib dio_$$1" \
	        ".temp $$3" ".param vdd=$$4 vrefp=1.05 vrefn=0.55" ".option reltol=1e-4 method=gear" > $(DCM)/$$corner.inc; \
	    echo "== $$corner"; \
	    (cd $(DCM) && ngspice -b $(CURDIR)/benches/$(DCM_DECK).sp $$corner.inc) > $(DCM)/$$corner.log 2>&1 || status=1; \
	    grep '^pair' $(DCM)/$$corner.log || status=1; \
	done; exit $$status; } | tee $(DCM)/$(DCM_DECK).log

# Power by block and by supply at tt in both modes, on the extracted cells
power-split: build | $(SWEEP_LOGS)
	set -o pipefail; signoff sim -j $(SWEEP_JOBS) --out $(SWEEP_LOGS)/power_split sweeps/latif_power.toml power_split --corner tt \
	    2>&1 | tee $(SWEEP_LOGS)/power_split.log

# tc against the input in 0.2 mV steps around interpolated thresholds 0 and
# 14 on the schematic slice, at the sign-off corners, two corners at a time.
# The target fails when tc changes more than once along either staircase.
TCM := $(SWEEP_LOGS)/tc_monotonic

tc-monotonic: | $(SWEEP_LOGS)
	mkdir -p $(TCM)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	    'osdi $(OSDI)/psp103.osdi' 'osdi $(OSDI)/r3_cmc.osdi' \
	    "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > $(TCM)/.spiceinit
	for corner in tt slow fast; do \
	    case $$corner in tt) set -- $(DCM_tt);; slow) set -- $(DCM_slow);; fast) set -- $(DCM_fast);; esac; \
	    printf '%s\n' ".lib $(MODELS)/cornerMOSlv.lib mos_$$1" ".lib $(MODELS)/cornerRES.lib res_$$2" \
	        ".lib $(MODELS)/cornerCAP.lib cap_$$2" ".lib $(MODELS)/cornerDIO.lib dio_$$1" \
	        ".temp $$3" ".param vdd=$$4 vrefp=1.05 vrefn=0.55" ".option reltol=1e-3 trtol=0.5 method=gear" > $(TCM)/$$corner.inc; \
	done
	set -o pipefail; { status=0; \
	    (cd $(TCM) && ngspice -b $(CURDIR)/benches/tc_monotonic.sp tt.inc > tt.log 2>&1) & \
	    (cd $(TCM) && ngspice -b $(CURDIR)/benches/tc_monotonic.sp slow.inc > slow.log 2>&1) & \
	    wait; \
	    (cd $(TCM) && ngspice -b $(CURDIR)/benches/tc_monotonic.sp fast.inc > fast.log 2>&1); \
	    for corner in tt slow fast; do \
	        echo "== $$corner"; grep -E '^(position|nonmonotonic)' $(TCM)/$$corner.log || status=1; \
	        grep -q '^nonmonotonic = 0$$' $(TCM)/$$corner.log || status=1; \
	    done; exit $$status; } | tee $(TCM)/tc_monotonic.log

$(SWEEP_LOGS):
	mkdir -p $@

clean:
	rm -rf build
