# ============================================================================
# Makefile   Build, tests and sign-off of the LATIF converter
# ============================================================================

PYTHON ?= python3
export TMPDIR ?= /tmp

include Makefile.encoder
include Makefile.layout

.PHONY: all build test signoff clean

all: signoff

build: encoder layout

test: build
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them fails.
signoff: build
	cat signoff/pending
	status=0; for config in signoff/latif_tcomp.toml signoff/latif.toml; do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
