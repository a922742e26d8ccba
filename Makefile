# ==============================================================================
# Makefile    build, run and test the CTDSM2 modulator
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ctdsm.toml
CORNER  ?= tt

.PHONY: all values check-values run test review signoff clean

# ------------------------------------------------------------------------------
# Default: whole loop at the typical corner in both speeds
# ------------------------------------------------------------------------------

all: check-values run

run:
	signoff sim $(CONFIG) dc_fast --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) dc_slow --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Generated loop values
# ------------------------------------------------------------------------------

values:
	$(PYTHON) loop/ntf_map.py --out cells/loop_values.spice

check-values:
	mkdir -p build
	$(PYTHON) loop/ntf_map.py --out build/loop_values.spice
	cmp build/loop_values.spice cells/loop_values.spice

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: check-values
	$(PYTHON) -m pytest -q tests

review:
	bash benches/review/run_review.sh

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
