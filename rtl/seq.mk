# Make rules of the reset sequencer (included by the project Makefile; also usable alone:
# make -f rtl/seq.mk seq). Paths are relative to the project root.
#   seq-cosim : $(BUILD)/seq/jestr_seq_cosim.so, the d_cosim view, Verilator through ngspice's vlnggen
#   seq-synth : $(BUILD)/seq/jestr_seq_hd.spice, the Yosys netlist of sky130_fd_sc_hd cells as a SPICE subcircuit
#   seq-routed: $(BUILD)/seq/jestr_seq_routed.spice, the netlist that the stock flow routes, with its wires'
#               capacitance
#   seq-test  : the Icarus bench with its mutants, and the flow's report reader (pytest)
#   seq-flow  : the stock OpenROAD flow in build/flow (flow/seq_flow.sh), printing its slacks and violations
BUILD ?= build
PDK_ROOT ?= /opt/pdk
NGSPICE ?= ngspice
YOSYS ?= yosys
PYTHON ?= python3
SEQ_DIR := $(BUILD)/seq
SEQ_RTL := rtl/jestr_seq.sv
SEQ_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_ROUTED := $(SEQ_DIR)/flow/results/sky130hd/jestr_seq/base

.PHONY: seq seq-cosim seq-synth seq-routed seq-test seq-flow
seq: seq-cosim seq-synth seq-routed

seq-cosim: $(SEQ_DIR)/jestr_seq_cosim.so
seq-synth: $(SEQ_DIR)/jestr_seq_hd.spice
seq-routed: $(SEQ_DIR)/jestr_seq_routed.spice

# vlnggen names the library after the first .v file and works in the current folder: run it in $(SEQ_DIR)
# on copies of the sources (Verilator reads the .sv as SystemVerilog).
# Channel simulations keep the installed library mapped while they run, so it is replaced by a rename
# (a copy beside it, then mv), never rewritten in place.
$(SEQ_DIR)/jestr_seq_cosim.so: $(SEQ_RTL) rtl/jestr_seq_cosim.v rtl/seq.mk
	rm -rf $(SEQ_DIR)/cosim && mkdir -p $(SEQ_DIR)/cosim
	cp rtl/jestr_seq_cosim.v $(SEQ_RTL) $(SEQ_DIR)/cosim/
	cd $(SEQ_DIR)/cosim && $(NGSPICE) -n vlnggen -- -Wno-fatal --x-assign 0 --x-initial 0 --x-initial-edge \
	    --top-module jestr_seq_cosim jestr_seq_cosim.v jestr_seq.sv > vlnggen.log 2>&1 \
	    || (cat vlnggen.log; false)
	test -f $(SEQ_DIR)/cosim/jestr_seq_cosim.so || (cat $(SEQ_DIR)/cosim/vlnggen.log; false)
	cp $(SEQ_DIR)/cosim/jestr_seq_cosim.so $@.tmp && mv -f $@.tmp $@

$(SEQ_DIR)/jestr_seq_hd.spice: $(SEQ_RTL) rtl/seq_synth.tcl rtl/seq_netlist.py rtl/seq.mk
	mkdir -p $(SEQ_DIR)
	SEQ_RTL=$(SEQ_RTL) SEQ_LIB=$(SEQ_LIB) SEQ_OUT=$(SEQ_DIR)/jestr_seq_hd.v \
	    $(YOSYS) -q -l $(SEQ_DIR)/synth.log -c rtl/seq_synth.tcl
	$(PYTHON) rtl/seq_netlist.py $(SEQ_DIR)/jestr_seq_hd.v $(SEQ_CELLS_SPICE) $@.tmp && mv -f $@.tmp $@

# The sequencer as the stock flow routes it, clock tree included, with each routed net's capacitance. signoff
# simulates its kit cells from their layouts where signoff/jestr.toml lists them, so every cell must be listed there.
$(SEQ_ROUTED)/6_final.v: $(SEQ_RTL) $(wildcard flow/*) rtl/seq.mk
	mkdir -p $(SEQ_DIR)
	flow/seq_flow.sh $(SEQ_DIR)/flow > $(SEQ_DIR)/flow.txt 2>&1 || { cat $(SEQ_DIR)/flow.txt; false; }
	test -s $@

$(SEQ_DIR)/jestr_seq_routed.spice: $(SEQ_ROUTED)/6_final.v rtl/seq_netlist.py signoff/jestr.toml
	$(PYTHON) rtl/seq_netlist.py $(SEQ_ROUTED)/6_final.v $(SEQ_CELLS_SPICE) $@.tmp --name jestr_seq_routed \
	    --spef $(SEQ_ROUTED)/6_final.spef --extracted signoff/jestr.toml && mv -f $@.tmp $@

seq-test:
	$(PYTHON) -m pytest -q tests/test_seq.py tests/test_flow.py

seq-flow:
	flow/seq_flow.sh
