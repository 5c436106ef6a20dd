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

signoff: build
	cat signoff/pending
	signoff run signoff/latif.toml

clean:
	rm -rf build
