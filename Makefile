# ------------------------------------------------------------------------------
# Makefile  netlists, benches and tests of retime-tap
# ------------------------------------------------------------------------------
SHELL  := /bin/bash
PYTHON ?= python3
CONFIG := signoff/retime_tap.toml

include mk/xschem.mk

.PHONY: all netlists test unit signoff loop-tt loop-2g4 flags blocks-tt pi-tt clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists from the leaf schematics
# ------------------------------------------------------------------------------
netlists: $(XSCHEM_CELLS:%=build/netlists/%.spice)

# ------------------------------------------------------------------------------
# Benches and tests
# ------------------------------------------------------------------------------
loop-tt: netlists
	signoff sim $(CONFIG) loop --corner tt

# The loop at the slowest reference, outside CI. signoff sim empties its folder
# on every run, so each corner's figures are kept in LOOP_2G4.
LOOP_2G4 := build/loop/2g4

loop-2g4: netlists
	@mkdir -p $(LOOP_2G4)
	@set -o pipefail; for corner in tt ss ff; do \
	    LOOP_FREQUENCY_HZ=2.4e9 signoff sim $(CONFIG) loop --corner $$corner | tee $(LOOP_2G4)/$$corner.txt || exit 1; \
	done

flags: netlists
	$(PYTHON) benches/vwin/vwin_bench.py --run-dir build/benches/vwin

BLOCK_DECKS := $(wildcard benches/pump/*_tt.sp benches/pfd/*_tt.sp benches/clock/*_tt.sp)

blocks-tt: netlists
	@for deck in $(BLOCK_DECKS); do benches/run_deck.sh $$deck || exit 1; done

pi-tt: netlists
	$(PYTHON) benches/pi/pi_bench.py dnl --corner tt --run-dir build/benches/pi_dnl_tt
	$(PYTHON) benches/pi/pi_bench.py duty --corner tt --run-dir build/benches/pi_duty_tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
