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

.PHONY: all setup values check-values run test layout signoff crossed clean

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
	$(PYTHON) loop/ntf_map.py --no-sqnr --out build/loop_values.spice
	cmp build/loop_values.spice cells/loop_values.spice

# ------------------------------------------------------------------------------
# Layout of the first integrator
# ------------------------------------------------------------------------------

# KLayout's Python, which has klayout.db, comes from the environment

layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: KLayout's Python is needed"; exit 1; }
	$(PYTHON_EXE) -c "import klayout.db"
	$(PYTHON_EXE) layout/integ1.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: check-values
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------

comma   := ,
CROSSED := ss_cold_nomrc ss_hot ff_low_hot ff_cold tt_rchigh_low tt_rchigh_high \
           tt_rclow_low tt_rclow_high sf_cold sf_hot fs_cold fs_hot
BLOCK_BENCHES := startup servo_loop dac_op integ1_loop integ2_loop integ2_map gm_loop comp_timing

crossed: setup
	mkdir -p build
	signoff sim benches/crossed.toml $(BLOCK_BENCHES) --samples 0 --out build/crossed \
	  --corner $(subst $(eval) ,$(comma),$(strip $(CROSSED))) | tee build/crossed.log

clean:
	rm -rf build
