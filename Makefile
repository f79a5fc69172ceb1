# ==============================================================================
# Makefile   build, simulation and sign-off of the Cisora integrator
# ==============================================================================

MODE   ?= fast
CORNER ?= tt
TEMP   ?=
CONFIG := signoff/cisora.toml
PYTHON ?= python3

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

.PHONY: all build sim ac wake test unit signoff layout extract model seq clean

all: build

build: sequencer

# ------------------------------------------------------------------------------
# Single benches while designing
# ------------------------------------------------------------------------------

sim: build
	signoff sim $(CONFIG) settle_$(MODE) --corner $(CORNER_NAME) $(AT)

ac: build
	signoff sim $(CONFIG) ac_$(MODE) --corner $(CORNER_NAME) $(AT)

wake: build
	signoff sim $(CONFIG) wake_$(MODE) --corner $(CORNER_NAME) $(AT)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: unit seq-tb signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------------------

layout extract model seq:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 2

clean:
	rm -rf build
