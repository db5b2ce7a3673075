# noaburst build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
PYTHON ?= python3
CORNER ?= tt
RUN_MEMORY_KB := 3145728

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells rtl cases sim test test-measures test-cases signoff pending clean
.PHONY: stopped-clock long-idle column-mismatch crossings macro-slice model-params model-idle controller controller-records model-slice trim flow interface-timing hold-race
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
	$(PYTHON) tests/cases/idle_stimulus.py
	$(PYTHON) tests/cases/trim/burst_stimulus.py

# pattern at one corner
sim: all
	signoff sim signoff/noaburst.toml pattern --corner $(CORNER)

# measurement tests, committed cases, sign-off, then what is still open
test: all test-measures test-cases signoff pending

test-measures:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-cases: cases
	git diff --exit-code -- tests/cases || { echo "tests/cases differs from what its generator writes"; exit 1; }

# sign-off, as many runs at once as the cores and the free memory allow
# A whole-macro ngspice run holds about 2.65 GB, so each run is booked at 3 GB of MemAvailable.
signoff: all layout
	@cores=$$(nproc) || { echo "signoff: nproc failed"; exit 1; }; \
	available_kb=$$(awk '/^MemAvailable:/ { print $$2 }' /proc/meminfo) || available_kb=; \
	case "$$available_kb" in ''|*[!0-9]*) echo "signoff: cannot read MemAvailable from /proc/meminfo"; exit 1;; esac; \
	jobs=$$((available_kb / $(RUN_MEMORY_KB))); \
	[ $$jobs -le $$cores ] || jobs=$$cores; \
	[ $$jobs -ge 1 ] || jobs=1; \
	echo "signoff: -j $$jobs ($$cores cores, $$((available_kb / 1024)) MB available, 3 GB a run)"; \
	for config in $(CONFIGS); do \
	  echo "signoff run -j $$jobs $$config"; \
	  signoff run -j $$jobs $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# controller through the stock OpenROAD flow, as its bench runs it
flow:
	bash flow/run.sh $(BUILD)/flow

# decision latch and write data windows at the CLK pin, outside CI
interface-timing: cells
	signoff sim bench/extra/interface.toml latch_window --corner ss,ff -j 2 --out $(BUILD)/extra/interface

# pattern at ff with the controller's fastest clock-to-decision delay, outside CI
hold-race: all
	signoff sim bench/extra/hold_race.toml pattern --corner ff_fast_control --out $(BUILD)/extra/hold_race

# production trim search at tt, installed in bench/trim_code.sp
# signoff sim exits 1 when the code found differs from the committed one, which is when this
# target has work to do, so its status is not used. The search writes its trim file only when
# it succeeds, and the install step fails on a missing file or one that the search did not write.
TRIM_OUT := $(BUILD)/trim

trim: all
	@rm -rf $(TRIM_OUT)
	-signoff sim signoff/noaburst.toml trim --corner tt --out $(TRIM_OUT)
	$(PYTHON) bench/trim/trim_search.py --install $(TRIM_OUT)/spec/trim/tt/trim_code.sp

# stopped clock and long idle at the hot corners, outside CI
IDLE_CORNERS := ff,fs

stopped-clock: all
	signoff sim bench/extra/idle.toml stopped_clock --corner $(IDLE_CORNERS) -j 2 --out $(BUILD)/extra/stopped_clock
	signoff sim bench/extra/idle.toml burst_stop --corner ff --out $(BUILD)/extra/burst_stop

long-idle: all
	signoff sim bench/extra/idle.toml long_idle --corner $(IDLE_CORNERS) -j 2 --out $(BUILD)/extra/long_idle

# model parameters at every corner, and the typical set that the controller bench uses
MODEL_CORNERS := tt,ss,ff,sf,fs
MODEL_RUNS := $(BUILD)/model

model-params: all
	signoff sim signoff/noaburst.toml model --corner $(MODEL_CORNERS) -j 3 --out $(MODEL_RUNS)
	@{ echo "# typical parameters of the model, copied by make model-params from the model bench's run at tt"; \
	  grep -v '^#' $(MODEL_RUNS)/spec/model/tt/noaburst.params; } > tests/cases/model_typical.params
	@echo "model-params: wrote tests/cases/model_typical.params"

# an open row idle for 1000 cycles on the model, at the hot corners
MODEL_IDLE_CYCLES := 1000

model-idle: rtl
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -Wall -s idle_tb -o $(BUILD)/model/idle.vvp bench/model/idle_tb.sv model/noaburst_model.sv rtl/noaburst_ctrl.sv
	@status=0; for corner in ff fs; do \
	  params=$(MODEL_RUNS)/spec/model/$$corner/noaburst.params; \
	  test -s $$params || { echo "model-idle: no $$params, run make model-params first"; exit 1; }; \
	  echo "model-idle: $(MODEL_IDLE_CYCLES) idle cycles at $$corner"; \
	  vvp -n $(BUILD)/model/idle.vvp +noaburst_params=$$params +trim=$$($(PYTHON) bench/trim/trim_measure.py) \
	    +idle_cycles=$(MODEL_IDLE_CYCLES) | tee $(BUILD)/model/idle_$$corner.log; \
	  grep -q '^failures = 0$$' $(BUILD)/model/idle_$$corner.log || status=1; \
	done; exit $$status

# controller bench on the model, and the controller's reset test
controller:
	bench/controller/run.sh
	bench/controller/reset.sh

# 100,000-access controller records on the model at every corner, outside CI
CONTROLLER_ACCESSES := 100000

controller-records:
	@mkdir -p $(BUILD)/controller
	@status=0; for corner in tt ss ff sf fs; do \
	  params=$(MODEL_RUNS)/spec/model/$$corner/noaburst.params; \
	  test -s $$params || { echo "controller-records: no $$params, run make model-params first"; exit 1; }; \
	  echo "controller-records: $(CONTROLLER_ACCESSES) accesses at $$corner"; \
	  SIGNOFF_DIR=$(BUILD)/controller/$$corner bench/controller/run.sh --params $$params +accesses=$(CONTROLLER_ACCESSES) \
	    > $(BUILD)/controller/$$corner.log || status=1; \
	  grep -E '^(failures|checks) = ' $(BUILD)/controller/$$corner.log; \
	  grep -q '^failures = 0$$' $(BUILD)/controller/$$corner.log || status=1; \
	done; exit $$status

# column read and write with bitcell mismatch, outside CI
MISMATCH_CORNERS := sf,fs
MISMATCH_SAMPLES := 50

column-mismatch: cells
	signoff sim bench/extra/column.toml column_mismatch --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) -j 2 --out $(BUILD)/extra/column_mismatch

# each block's shortest bench at the crossings of the supply and temperature ranges, outside CI
# The process corners bring the temperature: ss and sf at -40 C, ff and fs at 125 C.
CROSSINGS_OUT ?= $(BUILD)/crossings
CROSSING_BENCHES := control:control_decoder devices:device_leakage read:read_precharge write:write_driver

crossings: cells
	@for pair in $(CROSSING_BENCHES); do \
	  block=$${pair%%:*}; bench=$${pair#*:}; \
	  echo "crossings: $$bench, slow and cold at 1.62 and 1.98 V"; \
	  signoff sim bench/block/$$block.toml $$bench --corner ss,sf --at vdd=1.62,1.98 -j 2 --out $(CROSSINGS_OUT)/$$bench/cold || exit 1; \
	  echo "crossings: $$bench, fast and hot at 1.62 V"; \
	  signoff sim bench/block/$$block.toml $$bench --corner ff,fs --at vdd=1.62 -j 2 --out $(CROSSINGS_OUT)/$$bench/hot || exit 1; \
	done

# access and held-read benches of the whole macro with the drawn slice, outside CI
MACRO_SLICE_CORNERS := tt,ss,ff,sf,fs

# Both benches run even when the first misses, and the target fails if either does.
macro-slice: all layout
	@status=0; \
	signoff sim bench/extra/macro_slice.toml access --corner $(MACRO_SLICE_CORNERS) -j 5 --out $(BUILD)/extra/macro_slice_access || status=1; \
	signoff sim bench/extra/macro_slice.toml hold --corner $(MACRO_SLICE_CORNERS) -j 5 --out $(BUILD)/extra/macro_slice_hold || status=1; \
	exit $$status

# model parameters and agreement with the drawn slice, outside CI
model-slice: all layout
	signoff sim bench/extra/macro_slice.toml model --corner $(MACRO_SLICE_CORNERS) -j 3 --out $(BUILD)/extra/model_slice

# I/O slice layout, drawn by its script
.PHONY: layout
layout: $(BUILD)/layout/slice.gds

$(BUILD)/layout/slice.gds: layout/slice.tcl spice/slice_cells.sp $(CELL_NETLISTS)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
