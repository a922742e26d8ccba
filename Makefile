# ==============================================================================
# Makefile    build, run and test the CTDSM2 modulator
# ==============================================================================

SYSTEM_PYTHON ?= /usr/bin/python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
CONFIG        := signoff/ctdsm.toml
CORNER        ?= tt

# benches' post scripts call python3, which must be the one of the venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup values check-values run test signoff clean

# ------------------------------------------------------------------------------
# Default: whole loop at the typical corner in both speeds
# ------------------------------------------------------------------------------

all: check-values run

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

run: setup
	signoff sim $(CONFIG) dc_fast --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) dc_slow --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Generated loop values
# ------------------------------------------------------------------------------

values: setup
	$(PYTHON) loop/ntf_map.py --out cells/loop_values.spice

check-values: setup
	mkdir -p build
	$(PYTHON) loop/ntf_map.py --out build/loop_values.spice
	cmp build/loop_values.spice cells/loop_values.spice

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: check-values
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
