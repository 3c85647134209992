# ----------------------------------------------------------------------------
# Makefile
# Build, whole-circuit simulation and sign-off of snapsense
# ----------------------------------------------------------------------------

PYTHON3 ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/snapsense.toml

.PHONY: build sim test stimulus clean
.DEFAULT_GOAL := build

include syn/Makefile.inc
include layout/Makefile.inc

build: synth

# The march testbench at typical: checkerboard and inverse through the whole circuit
sim: build
	$(SIGNOFF) sim $(CONFIG) march --corner tt

test: build
	$(PYTHON3) -m pip install --quiet numpy scipy pytest
	$(PYTHON3) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# Regenerates the committed stimulus includes after a timing change
stimulus:
	$(PYTHON3) -m snapsense.stimulus benches

clean:
	rm -rf build
