# ------------------------------------------------------------------------------
# Makefile  netlists, benches and tests of retime-tap
# ------------------------------------------------------------------------------
SHELL  := /bin/bash
PYTHON ?= python3
CONFIG := signoff/retime_tap.toml

include mk/xschem.mk

.PHONY: all netlists test unit signoff loop-tt loop-2g4 loop-lowest duty flags blocks-tt pi-tt crossings crossing-loops crossing-blocks clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists from the leaf schematics
# ------------------------------------------------------------------------------
netlists: $(XSCHEM_CELLS:%=build/netlists/%.spice)

# ------------------------------------------------------------------------------
# Benches and tests
# ------------------------------------------------------------------------------
# signoff sim folds a bench's figures into one line and exits non-zero on a
# missed row, so its status is kept until every figure of the bench's own log
# and the rows that missed have been printed.
LOOP_TT_LOG := build/signoff/retime_tap.sim.loop/spec/loop/tt/command.log
LOOP_TT_SIM := build/loop/tt_sim.txt

loop-tt: netlists
	@mkdir -p $(dir $(LOOP_TT_SIM))
	@set -o pipefail; status=0; \
	signoff sim $(CONFIG) loop --corner tt | tee $(LOOP_TT_SIM) || status=$$?; \
	echo "# figures of the run, from $(LOOP_TT_LOG)"; \
	grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $(LOOP_TT_LOG) || echo "# the bench printed no figure"; \
	echo "# rows missed or not measured"; \
	grep -E '^row [^,]*, (missed|not measured)' $(LOOP_TT_SIM) || echo "# none"; \
	exit $$status

# Bench duty, outside CI for its CPU (about 3,140 s a corner). signoff sim
# empties its folder on every run, so each corner's figures are kept in DUTY.
DUTY := build/duty

duty: netlists
	@mkdir -p $(DUTY)
	@set -o pipefail; for corner in tt ss ff; do \
	    signoff sim benches/duty/duty.toml duty --corner $$corner | tee $(DUTY)/$$corner.txt || exit 1; \
	done

# The loop at the slowest reference, outside CI. signoff sim empties its folder
# on every run, so each corner's figures are kept in LOOP_2G4.
LOOP_2G4 := build/loop/2g4

loop-2g4: netlists
	@mkdir -p $(LOOP_2G4)
	@set -o pipefail; for corner in tt ss ff; do \
	    LOOP_FREQUENCY_HZ=2.4e9 LOOP_STEP_CYCLE=100 signoff sim $(CONFIG) loop --corner $$corner | tee $(LOOP_2G4)/$$corner.txt || exit 1; \
	done

# The loop at the model's lowest-bandwidth input of each corner, started in
# the band that the model's search keeps there. BENCH_RUN runs one bench at
# one corner; signoff sim empties one folder a bench, so corners run in
# parallel only with a BENCH_RUN that gives each its own folder. signoff sim
# folds the figures into one line that it cuts short, so the input and band
# are read from the bench's own log in the folder that it names.
LOOP_LOWEST := build/loop/lowest
CORNERS     ?= tt ss ff
BENCH_RUN   ?= signoff sim $(CONFIG) $$bench --corner $$corner

loop-lowest: netlists
	@mkdir -p $(LOOP_LOWEST)
	@set -o pipefail; for corner in $(CORNERS); do \
	    bench=model; $(BENCH_RUN) | tee $(LOOP_LOWEST)/model_$$corner.txt || exit 1; \
	    runs=$$(sed -n 's/^.*runs in \([^ ]*\)$$/\1/p' $(LOOP_LOWEST)/model_$$corner.txt | tail -1); \
	    log=$$runs/model/$$corner/command.log; \
	    input=$$(sed -n 's/^bandwidth_min_input_ghz = \([0-9.]*\)$$/\1/p' $$log 2>/dev/null); \
	    band=$$(sed -n 's/^bandwidth_min_band = \([0-3]\)$$/\1/p' $$log 2>/dev/null); \
	    if [ -z "$$input" ] || [ -z "$$band" ]; then \
	        echo "loop-lowest: bench model printed no lowest-bandwidth input or band at $$corner" >&2; exit 1; \
	    fi; \
	    echo "# $$corner: loop at $$input GHz in band $$band"; \
	    bench=loop; LOOP_FREQUENCY_HZ=$${input}e9 LOOP_STEP_CYCLE=100 LOOP_BAND=$$band $(BENCH_RUN) | tee $(LOOP_LOWEST)/$$corner.txt || exit 1; \
	done

flags: netlists
	$(PYTHON) benches/vwin/vwin_bench.py --run-dir build/benches/vwin

BLOCK_DECKS := $(wildcard benches/pump/*_tt.sp benches/pfd/*_tt.sp benches/clock/*_tt.sp)

blocks-tt: netlists
	@for deck in $(BLOCK_DECKS); do benches/run_deck.sh $$deck || exit 1; done

pi-tt: netlists
	$(PYTHON) benches/pi/pi_bench.py dnl --corner tt --run-dir build/benches/pi_dnl_tt
	$(PYTHON) benches/pi/pi_bench.py duty --corner tt --run-dir build/benches/pi_duty_tt

# ------------------------------------------------------------------------------
# Crossings of the corner ranges, outside CI
# ------------------------------------------------------------------------------
# Each crossing is a corner of the configuration with one condition moved by
# --at. Every loop run has its own signoff folder and keeps what it printed in
# CROSSINGS. A loop run takes 20 to 40 CPU-minutes and holds up to two ngspice
# runs at once. Use make -k to go on past a failed run.
CROSSINGS        := build/crossings
CROSSING_NAMES   := ss_cold ff_hot ss_fast_rc ff_slow_rc
ss_cold_AT       := --corner ss --at temp=-40
ff_hot_AT        := --corner ff --at temp=125 --at vdd=0.665
ss_fast_rc_AT    := --corner ss --at res_scale=0.8 --at cap_scale=0.8
ff_slow_rc_AT    := --corner ff --at res_scale=1.2 --at cap_scale=1.2
CROSSING_LOOPS   := $(foreach name,$(CROSSING_NAMES),$(CROSSINGS)/loop_$(name)_2g4.txt $(CROSSINGS)/loop_$(name)_3g2.txt)
CROSSING_DECKS   := $(foreach name,$(CROSSING_NAMES),benches/pfd/pulses_$(name).sp benches/pump/dc_$(name).sp \
                        benches/pump/preset_$(name).sp benches/clock/ckbuf_$(name).sp benches/clock/div8_$(name).sp \
                        benches/clock/chain_$(name).sp benches/pi/pi_$(name).sp)

crossings: crossing-loops crossing-blocks

crossing-loops: $(CROSSING_LOOPS)

# The loop bench's step at cycle 76 comes before the 2.4 GHz loop settles.
$(CROSSINGS)/loop_%_2g4.txt: netlists
	@mkdir -p $(@D)
	@set -o pipefail; LOOP_FREQUENCY_HZ=2.4e9 LOOP_STEP_CYCLE=100 \
	    signoff sim $(CONFIG) loop $($*_AT) --out $(CROSSINGS)/loop_$*_2g4 | tee $@

$(CROSSINGS)/loop_%_3g2.txt: netlists
	@mkdir -p $(@D)
	@set -o pipefail; LOOP_FREQUENCY_HZ=3.2e9 \
	    signoff sim $(CONFIG) loop $($*_AT) --out $(CROSSINGS)/loop_$*_3g2 | tee $@

crossing-blocks: netlists
	@status=0; for deck in $(CROSSING_DECKS); do \
	    benches/run_deck.sh $$deck $(CROSSINGS)/blocks || status=1; \
	done; exit $$status

unit: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
