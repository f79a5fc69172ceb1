# ==============================================================================
# Makefile   build, simulation and sign-off of the Cisora integrator
# ==============================================================================

MODE   ?= fast
CORNER ?= tt
TEMP   ?=
CONFIG := signoff/cisora.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV   := build/venv
PYTHON ?= $(VENV)/bin/python

# A process and a temperature name one of the configuration's corners
ifeq ($(CORNER),tt)
  CORNER_NAME := tt
else ifeq ($(shell test -n "$(TEMP)" && test "$(TEMP)" -gt 27 && echo hot),hot)
  CORNER_NAME := $(CORNER)_hot
else
  CORNER_NAME := $(CORNER)_cold
endif
AT := $(if $(TEMP),--at temp=$(TEMP))

include rtl/build.mk

.PHONY: all setup build sim ac wake test unit signoff layout extract picture plots crossings model seq clean

all: build

# Everything the tests need: the sequencer library and a Python with pytest and numpy
setup: build $(VENV)/bin/pytest

build: sequencer

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy

# ------------------------------------------------------------------------------
# Single benches while designing
# ------------------------------------------------------------------------------

# The benches simulate the drawn core's extraction, so each one draws it first
sim: build layout
	signoff sim $(CONFIG) settle_$(MODE) --corner $(CORNER_NAME) $(AT)

ac: build layout
	signoff sim $(CONFIG) ac_$(MODE) --corner $(CORNER_NAME) $(AT)

wake: build layout
	signoff sim $(CONFIG) wake_$(MODE) --corner $(CORNER_NAME) $(AT)

# Model fit from this corner's block runs, against the transistors
model: build layout $(VENV)/bin/pytest
	signoff sim $(CONFIG) model --corner $(CORNER_NAME) $(AT)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/bin/pytest)
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; the sequencer bench runs inside it
signoff: build layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

PYTHON_EXE ?= python3
LAYOUT     := build/layout/ota_core.gds

layout:
	$(PYTHON_EXE) layout/ota_core.py $(LAYOUT)

# Extraction, then the settling and open-loop benches on the extracted core
extract: layout
	signoff extract signoff/ota_core.toml ota_core
	$(MAKE) sim ac

picture: layout
	$(PYTHON_EXE) layout/render.py $(LAYOUT) doc/ota_core_layout.png

# ------------------------------------------------------------------------------
# Datasheet curves, outside CI
# ------------------------------------------------------------------------------

# Without PLOT_RUNS the benches behind the curves are first run at tt into
# build/plots. PLOT_RUNS names a full run's spec folder or a folder of bench
# runs instead, PLOT_FLAGS=--skip-spectrum leaves out the loop's spectrum and
# PLOT_FLAGS="--only CURVE" draws one curve.
PLOT_BENCHES := settle_fast settle_slow settle_low ac_fast ac_slow noise_fast noise_slow wake_fast class_ab model
PLOT_RUNS    ?=
PLOT_FLAGS   ?=

# matplotlib is installed here only, so CI's venv does without it
plots: build layout $(VENV)/bin/pytest
ifeq ($(PLOT_RUNS),)
	signoff sim $(CONFIG) $(PLOT_BENCHES) --corner tt --samples 0 --out build/plots
endif
	$(VENV)/bin/pip install --quiet matplotlib
	$(VENV)/bin/python doc/plots.py $(or $(PLOT_RUNS),build/plots/spec) $(PLOT_FLAGS)

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

crossings: build layout
	signoff run benches/crossings.toml

# ------------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------

seq: seq-tb
	flow/run.sh build/flow

clean:
	rm -rf build
