# ELMAS build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := elmas_switch elmas_gate_driver elmas_sense_amp elmas_reference elmas_comparator elmas_bias
BUILD := build

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQUENCER := $(BUILD)/rtl/elmas_sequencer.vvp

.PHONY: all netlists rtl test demo clean
all: netlists rtl

netlists: $(NETLISTS)
rtl: $(SEQUENCER)

# Netlist a leaf cell as a subcircuit
# xschem wants a writable ~/.xschem, so it gets a home of its own inside build/.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 xschem -n -s -q -x \
	  --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) $(abspath $<)
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@grep -q '^\.subckt $*\b' $@ || { echo "$@ has no .subckt $*" >&2; exit 1; }

# Compile the sequencer for d_cosim
$(SEQUENCER): rtl/elmas_sequencer.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $<

test: all
	python3 -m pytest -q tests

# Run the guard through a trip, hold-off and restart at tt, and tell what happened
DEMO_RUN := $(BUILD)/signoff/elmas.sim.guard/spec/guard/tt
demo: all
	signoff sim signoff/elmas.toml guard --corner tt
	python3 -m elmas.demo $(DEMO_RUN)/guard.dat $(DEMO_RUN)/guard.png

clean:
	rm -rf $(BUILD)
