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

.PHONY: all netlists rtl test test-tcl test-rtl signoff convert shorts clean

all: netlists rtl

# Schematic netlists
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $*.spice $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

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

# One whole-circuit conversion
convert: all
	tclsh benches/convert.tcl --cx $(CX) --corner $(CORNER)

# Transducer pin shorted to each rail, expecting ERROR
shorts: all
	tclsh benches/convert.tcl --short vdda --corner tt
	tclsh benches/convert.tcl --short vss --corner tt

clean:
	rm -rf $(BUILD)
