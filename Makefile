SHELL := /bin/bash
BUILD ?= build
LEAVES := jestr_preamp jestr_gain jestr_schmitt jestr_switches jestr_bias
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/jestr_*.tcl))
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout pictures seq test unit signoff pending demo crossings linearity clean
all: netlists layout seq

netlists: $(NETLISTS)

# xschem and magic keep dot-files in HOME: each run gets its own, so parallel runs never race there
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/netlist $(BUILD)/home/xschem-$*
	cd xschem && HOME=$(abspath $(BUILD))/home/xschem-$* xschem -q -n -s -r -x --rcfile xschemrc \
	    -o ../$(BUILD)/netlist $*.sch > ../$(BUILD)/netlist/$*.xschem.txt 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout $(BUILD)/home/magic-$*
	cd $(BUILD)/layout && HOME=$(abspath $(BUILD))/home/magic-$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath $<) < /dev/null > $*.magic.txt 2>&1 || { cat $*.magic.txt; exit 1; }
	@test -f $@ || { cat $(BUILD)/layout/$*.magic.txt; echo "$* wrote no GDS"; exit 1; }

# the committed layout pictures in doc/
pictures: layout
	@set -e; for c in $(DRAWN); do $${PYTHON_EXE:-python3} layout/picture.py $$c; done

include rtl/seq.mk

unit:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations run first, one after another, because their faults copy the project. Then
# signoff/jestr.toml runs on all eight cores beside one stream on two more, signoff/jestr_kit_cells.toml and then
# signoff/jestr_fast_cold.toml, whose single benches would otherwise wait for the channel's rows. Each run's output
# is printed when all have ended.
BESIDE := signoff/jestr_kit_cells.toml signoff/jestr_fast_cold.toml
signoff: all
	@mkdir -p $(BUILD)/logs; \
	for c in $(filter-out signoff/jestr.toml $(BESIDE),$(CONFIGS)); do n=$$(basename $$c .toml); \
	    signoff run -j 2 $$c > $(BUILD)/logs/signoff-$$n.txt 2>&1; echo $$? > $(BUILD)/logs/signoff-$$n.rc; \
	done; \
	{ signoff run -j 8 signoff/jestr.toml > $(BUILD)/logs/signoff-jestr.txt 2>&1; \
	  echo $$? > $(BUILD)/logs/signoff-jestr.rc; } & \
	for c in $(BESIDE); do n=$$(basename $$c .toml); \
	    signoff run -j 2 $$c > $(BUILD)/logs/signoff-$$n.txt 2>&1; echo $$? > $(BUILD)/logs/signoff-$$n.rc; \
	done; wait; status=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat $(BUILD)/logs/signoff-$$n.txt; \
	    [ "$$(cat $(BUILD)/logs/signoff-$$n.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$c exited non-zero"; status=1; }; \
	done; exit $$status

pending:
	@echo "== signoff/pending (open items, printed by CI)"; cat signoff/pending

# the unit tests run beside the sign-off and print first
test: all
	@mkdir -p $(BUILD)/logs; status=0; \
	{ $(MAKE) --no-print-directory unit > $(BUILD)/logs/unit.txt 2>&1; echo $$? > $(BUILD)/logs/unit.rc; } & \
	$(MAKE) --no-print-directory signoff > $(BUILD)/logs/signoff.txt 2>&1 || status=1; wait; \
	echo "== unit tests"; cat $(BUILD)/logs/unit.txt; [ "$$(cat $(BUILD)/logs/unit.rc)" = 0 ] || status=1; \
	cat $(BUILD)/logs/signoff.txt; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

sim-%: all
	signoff sim signoff/jestr.toml $* --corner tt --samples 0

demo: all
	signoff sim signoff/jestr.toml three_ways --corner tt --samples 0
	$(PYTHON) -m jestr.plot $(BUILD)/signoff/jestr.sim.three_ways/spec/three_ways/tt/wave.txt doc/three_ways_tt.png \
	    --title "40 fC three ways, coarse, tt, preamp, comparator and switches extracted (make demo)"

crossings: all
	$(PYTHON) -m jestr.crossings

linearity: all
	$(PYTHON) -m jestr.linearity

clean:
	rm -rf $(BUILD)
