# ELMAS build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LAYOUT_CELLS :=
LAYOUT_CELLS += elmas_sense_amp
LAYOUT_CELLS += elmas_switch
CELLS := elmas_switch elmas_gate_driver elmas_sense_amp elmas_reference elmas_comparator elmas_bias
BUILD := build

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQUENCER := $(BUILD)/rtl/elmas_sequencer.vvp
FLOW_DONE := $(BUILD)/flow/done

.PHONY: all netlists rtl layout flow rules pictures setup test demo crossings records overdrive plots characteristics clean
all: netlists rtl layout flow

LAYOUTS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
MERGED := $(BUILD)/layout/elmas_switch.merged.spice
layout: $(LAYOUTS) $(MERGED)

netlists: $(NETLISTS)
rtl: $(SEQUENCER)
flow: $(FLOW_DONE)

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

# Take the sequencer through the stock OpenROAD flow, routed, with its timing and power reports
# The script empties build/flow first, so the mark is written only after a whole run.
$(FLOW_DONE): rtl/elmas_sequencer.sv $(wildcard flow/*)
	flow/run.sh
	@touch $@

# Install the Python packages that the scripts, the demo and the tests import
PYTHON_PACKAGES := numpy scipy pytest matplotlib klayout
setup:
	@echo "installing Python packages: $(PYTHON_PACKAGES)"
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore $(PYTHON_PACKAGES)

# Measure the latch-up and wide-metal rules on the drawn cells
# LU.a is measured on the switch only, because it holds no N+ outside NWell for LU.b.
rules: layout
	python3 -m elmas.rules --rules lu_b,wide_metal $(LAYOUTS)
	python3 -m elmas.rules --rules lu_a $(filter %elmas_switch.gds,$(LAYOUTS))

# Draw the layout pictures of the documentation (committed, so outside all)
pictures: layout
	python3 layout/pictures.py $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/layout/$(cell).gds=doc/$(cell)_layout.png)

test: setup all
	python3 -m pytest -v tests

# Run the guard through a trip, hold-off and restart at tt, and tell what happened
DEMO_RUN := $(BUILD)/signoff/elmas.sim.guard/spec/guard/tt
demo: setup all
	@echo "simulating 70 us of the whole guard at tt with the sequencer in Icarus (about 3 minutes)"
	signoff sim signoff/elmas.toml guard --corner tt
	@echo "reading the waveforms and drawing $(DEMO_RUN)/guard.png"
	python3 -m elmas.demo $(DEMO_RUN)/guard.dat $(DEMO_RUN)/guard.png

# Run each block's shortest bench once at the crossings of the specification's ranges
# One simulation runs at a time, and every run goes on after a miss, so the log is complete.
CROSSING_CONFIG := crossings/elmas.toml
CROSSING_CORNERS := ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := drop startup comparator stability offset amp_stability switch_drop
crossings: netlists rtl
	@mkdir -p $(BUILD)/crossings
	@rm -f $(BUILD)/crossings/summary.txt
	@for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    echo "$$bench at $$corner"; \
	    signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner \
	      --out $(BUILD)/crossings/$$bench-$$corner > $(BUILD)/crossings/$$bench-$$corner.log 2>&1; \
	    grep -h -e "^$$bench " -e "^row " $(BUILD)/crossings/$$bench-$$corner.log \
	      | tee -a $(BUILD)/crossings/summary.txt; \
	  done; \
	done
	@! grep -q -e "missed" -e "not measured" $(BUILD)/crossings/summary.txt

# Record the model's threshold against code and temperature, outside CI
# Two corners run at once, and every run goes on after a failure, so the record is complete.
RECORD_CONFIG := records/elmas_model.toml
RECORD_CORNERS := ss_m40 ss_0 ss_27 ss_85 ss_125 ff_m40 ff_0 ff_27 ff_85 ff_125
records: setup netlists layout
	@mkdir -p $(BUILD)/records
	git describe --always --dirty > $(BUILD)/records/commit.txt
	@echo "recording the model at $(words $(RECORD_CORNERS)) corners, two at a time (about 10 minutes)"
	@printf '%s\n' $(RECORD_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'signoff sim $(RECORD_CONFIG) model_record --corner CORNER --out $(BUILD)/records/CORNER \
	    > $(BUILD)/records/CORNER.log 2>&1; echo "CORNER: $$(tail -n 3 $(BUILD)/records/CORNER.log | head -n 1)"'
	python3 -m benches.records $(BUILD)/records $(RECORD_CORNERS)

# Record the trip response against overdrive, from the model and from the whole guard, outside CI
# Two runs go at once, and every run goes on after a miss or a failure, so the record is complete.
# Each whole-guard step is placed from its corner's model run, so the models run first.
OVERDRIVE_CONFIG := records/elmas_overdrive.toml
OVERDRIVE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
OVERDRIVE_GUARD_CORNERS := tt ff_hot
OVERDRIVE := $(BUILD)/overdrive
overdrive: setup netlists layout rtl
	@rm -rf $(OVERDRIVE)
	@mkdir -p $(OVERDRIVE)
	git describe --always --dirty > $(OVERDRIVE)/commit.txt
	@echo "stepping the model at $(words $(OVERDRIVE_CORNERS)) corners, two at a time (about 6 minutes)"
	@printf '%s\n' $(OVERDRIVE_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'signoff sim $(OVERDRIVE_CONFIG) overdrive_model --corner CORNER -j 1 --out $(OVERDRIVE)/model_CORNER \
	    > $(OVERDRIVE)/model_CORNER.log 2>&1; grep -h -e "^overdrive_model " -e "^row " $(OVERDRIVE)/model_CORNER.log \
	    || echo "model at CORNER: no summary, see $(OVERDRIVE)/model_CORNER.log"'
	@echo "simulating the whole guard at $(OVERDRIVE_GUARD_CORNERS), two at a time (about 2 minutes)"
	@printf '%s\n' $(OVERDRIVE_GUARD_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'if step=$$(python3 -m benches.overdrive step $(OVERDRIVE) CORNER 2> $(OVERDRIVE)/guard_CORNER.log); then \
	     signoff sim $(OVERDRIVE_CONFIG) overdrive --corner CORNER --at step_at=$$step -j 1 \
	       --out $(OVERDRIVE)/guard_CORNER > $(OVERDRIVE)/guard_CORNER.log 2>&1; fi; \
	   grep -h -e "^overdrive " -e "^row " -e "failed" $(OVERDRIVE)/guard_CORNER.log \
	     || echo "whole guard at CORNER: no summary, see $(OVERDRIVE)/guard_CORNER.log"'
	python3 -m benches.overdrive record $(OVERDRIVE) "$(OVERDRIVE_CORNERS)" "$(OVERDRIVE_GUARD_CORNERS)"

# Redraw the loop gain plot and the retry plot of the datasheet from runs at tt
plots: setup all
	signoff sim signoff/elmas.toml stability --corner tt --out $(BUILD)/plots
	python3 -m benches.plots $(BUILD)/plots/spec/stability/tt
	signoff sim signoff/elmas.toml retry --corner tt --out $(BUILD)/plots_retry
	python3 -m benches.retry_plot $(BUILD)/plots_retry/spec/retry/tt/retry.dat doc/retry_tt.png \
	  "Retry bench at tt, sense amplifier and switch extracted"

# Write the datasheet's characteristics table from the last whole sign-off run
# RUN names that run in the table, for example RUN="CI run of commit abc1234".
characteristics:
	@test -n "$(RUN)" || { echo "set RUN to the name of the sign-off run" >&2; exit 1; }
	python3 -m benches.datasheet $(BUILD)/signoff/elmas/spec/values.csv "$(RUN)"

clean:
	rm -rf $(BUILD)
