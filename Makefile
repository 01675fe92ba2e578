# Jestr: build the views that the benches and sign-off use, run the tests and the benches.
#   make            netlists of the xschem leaves, the sequencer's d_cosim library and its kit-cell netlist
#   make test       unit tests, then `signoff run` on every configuration in signoff/, then the pending list
#   make sim-BENCH  one bench at typical (e.g. make sim-quantum)
#   make demo       the channel counting the three 40 fC cases at typical, with a PNG of its waveform
#   make crossings  each block's shortest bench at the crossings of the specification's ranges (outside CI)

SHELL := /bin/bash
BUILD ?= build
LEAVES := jestr_preamp jestr_gain jestr_schmitt jestr_switches jestr_bias
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists seq test unit signoff pending demo crossings clean
all: netlists seq

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/netlist
	cd xschem && xschem -q -n -s -r -x --rcfile xschemrc -o ../$(BUILD)/netlist $*.sch > ../$(BUILD)/netlist/$*.xschem.txt 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

include rtl/seq.mk

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items, printed by CI)"; cat signoff/pending

test: all
	@set -o pipefail; status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

sim-%: all
	signoff sim signoff/jestr.toml $* --corner tt --samples 0

demo: all
	signoff sim signoff/jestr.toml three_ways --corner tt --samples 0
	$(PYTHON) -m jestr.plot $(BUILD)/signoff/jestr.sim.three_ways/spec/three_ways/tt/wave.txt docs/three_ways_tt.png \
	    --title "40 fC three ways, coarse, tt, schematic netlists (make demo)"

crossings: all
	$(PYTHON) -m jestr.crossings

clean:
	rm -rf $(BUILD)
