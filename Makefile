# noaburst build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
PYTHON ?= python3
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells rtl cases sim test test-measures test-cases signoff pending clean
all: cells rtl

# netlist leaf schematics
# xschem needs a .xschem folder in HOME, so it gets one of its own under build/.
cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/cells $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --preinit 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/cells $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no .subckt $* for $<"; rm -f $@; exit 1; }

# controller for ngspice's d_cosim
rtl: $(BUILD)/noaburst_ctrl.vvp

$(BUILD)/noaburst_ctrl.vvp: rtl/noaburst_ctrl_cosim.sv rtl/noaburst_ctrl.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s noaburst_ctrl_cosim -o $@ $^

# bench stimulus, committed beside its generator
cases:
	$(PYTHON) tests/cases/stimulus.py

# pattern at one corner
sim: all
	signoff sim signoff/noaburst.toml pattern --corner $(CORNER)

# measurement tests, committed cases, sign-off, then what is still open
test: all test-measures test-cases signoff pending

test-measures:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-cases:
	$(PYTHON) tests/cases/stimulus.py
	git diff --exit-code -- tests/cases || { echo "tests/cases differs from what its generator writes"; exit 1; }

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
