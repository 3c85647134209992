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

STIMULUS := $(foreach name,read march idle,build/stimulus/$(name)_stimulus.inc)

build: synth stimulus

# The march testbench at typical: checkerboard and inverse through the whole circuit
sim: build
	$(SIGNOFF) sim $(CONFIG) march --corner tt

test: build
	$(PYTHON3) -m pip install --quiet numpy scipy pytest
	$(PYTHON3) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# PWL stimulus of the read, march and idle testbenches
stimulus: $(STIMULUS)

$(STIMULUS) &: snapsense/stimulus.py
	$(PYTHON3) -m snapsense.stimulus build/stimulus

clean:
	rm -rf build
