# ------------------------------------------------------------------
# Makefile   Discrat netlists, logic image, tests and sign-off
# ------------------------------------------------------------------

SHELL   := /bin/bash
CELLS   := discrat_iref discrat_mirror discrat_switch discrat_detector discrat_caparray
BUILD   := build
XSCHEM  := xschem --rcfile $(CURDIR)/xschemrc -n -s -q -x
CX      ?= 10p
CORNER  ?= tt

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
LAYOUTS  := $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/discrat_core.gds
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   := $(or $(PYTHON_EXE),python3)

.PHONY: all netlists layout rtl test test-tcl test-rtl signoff convert shorts crossings clean

all: netlists rtl

# Schematic netlists
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $*.spice $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# Layout: Magic draws each cell into build/mag, and the GDS gets EXTBlock
layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(BUILD)/mag $(@D)
	@rm -f $(BUILD)/mag/$*.gds
	cd $(BUILD)/mag && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $(BUILD)/mag/$*.gds || { echo "Magic wrote no GDS for $* (see $(BUILD)/mag/$*.log)"; exit 1; }
	$(PYTHON) layout/extblock.py $(BUILD)/mag/$*.gds $@

$(BUILD)/gds/discrat_core.gds: $(CELLS:%=$(BUILD)/gds/%.gds)

# Controller image for d_cosim and its own test
rtl: $(BUILD)/rtl/discrat_ctrl_cosim.vvp

$(BUILD)/rtl/discrat_ctrl_cosim.vvp: rtl/discrat_ctrl.sv rtl/discrat_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/discrat_ctrl_test.vvp: rtl/discrat_ctrl.sv tests/discrat_ctrl_test.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Tests
test: all test-tcl test-rtl

test-tcl:
	tclsh tests/all.tcl

test-rtl: $(BUILD)/rtl/discrat_ctrl_test.vvp
	vvp -n $< | tee $(BUILD)/rtl/discrat_ctrl_test.log
	@grep -q '^discrat_ctrl_test: [0-9]* passed, 0 failed' $(BUILD)/rtl/discrat_ctrl_test.log

# Sign-off, whole
signoff: all
	signoff run signoff/discrat.toml

# One whole-circuit conversion at a corner
convert: all
	signoff sim signoff/discrat.toml conversion --corner $(CORNER) --at cx=$(CX)

# Transducer pin tied to VDDA (1) and to VSS (2): every conversion must end in ERROR
SHORT_LOG = build/signoff/discrat.sim.conversion/spec/conversion/tt_short_$$short.0/run.log

shorts: all
	@for short in 1 2; do \
	    signoff sim signoff/discrat.toml conversion --corner tt --at short=$$short > /dev/null 2>&1; \
	    grep -h "^done[12]_" $(SHORT_LOG) | tr '\n' ' '; echo; \
	    grep -q '^done[12]_error = 1' $(SHORT_LOG) && ! grep -q '^done[12]_error = 0' $(SHORT_LOG) || \
	        { echo "short $$short: a conversion ended without ERROR"; exit 1; }; \
	done
	@echo "shorts: every conversion with the pin tied to a rail ended in DONE with ERROR"

# Shortest bench of each block at the corner crossings, outside CI
CROSSING_BENCHES := startup refloop mirror detector switch array linearity
CROSSINGS        := ss_cold_typical_passives ff_hot_low_supply ff_cold_bcs ss_bcs ff_wcs

crossings: all
	@mkdir -p $(BUILD)/crossings
	@echo $(CROSSING_BENCHES) | tr ' ' '\n' | xargs -P 4 -I BENCH sh -c \
	    'for corner in $(CROSSINGS); do signoff sim benches/crossings.toml BENCH --corner $$corner \
	        > $(BUILD)/crossings/BENCH.$$corner.txt 2>&1; done'
	@grep -h "^[a-z]* [a-z_]*: " $(BUILD)/crossings/*.txt

clean:
	rm -rf $(BUILD)
