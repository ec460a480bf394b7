# ELMAS build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LAYOUT_CELLS :=
LAYOUT_CELLS += elmas_switch
CELLS := elmas_switch elmas_gate_driver elmas_sense_amp elmas_reference elmas_comparator elmas_bias
BUILD := build

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQUENCER := $(BUILD)/rtl/elmas_sequencer.vvp

.PHONY: all netlists rtl layout test demo clean
all: netlists rtl layout

LAYOUTS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
MERGED := $(BUILD)/layout/elmas_switch.merged.spice
layout: $(LAYOUTS) $(MERGED)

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

# Draw a cell with its Magic script
# Magic writes into the folder it starts in, so it runs in build/layout.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath $<) </dev/null
	@test -s $@ || { echo "Magic wrote no $@" >&2; exit 1; }

# Extract the switch cell by cell and merge each row's fingers into one device
# Magic's extraction runs in a folder of its own, so its .ext files stay apart from the drawing.
$(MERGED): $(BUILD)/layout/elmas_switch.gds layout/extract_switch.tcl elmas/merge.py
	@mkdir -p $(BUILD)/layout/extract
	cp $< $(BUILD)/layout/extract/
	cd $(BUILD)/layout/extract && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath layout/extract_switch.tcl) </dev/null >extract.log
	python3 -m elmas.merge $(BUILD)/layout/extract/elmas_switch.hier.spice $(BUILD)/layout/extract/elmas_switch.ext $@ \
	  --top elmas_switch --ports "GATE VIN VCORE VREP VCORE_SENSE"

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
