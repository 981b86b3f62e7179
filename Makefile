# rodvoiceadc build and test

SHELL := /bin/bash
export TMPDIR := /tmp

# kit and flow locations, exported to signoff and the scripts it runs
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

ifneq ($(filter-out clean flow-clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech),)
$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A kit: set PDK_ROOT to the folder that holds sky130A)
endif
endif

BUILD     := build
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home
LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(addprefix $(BUILD)/schematic/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists clean

all: netlists

-include mk/*.mk

netlists: $(NETLISTS)

# xschem needs a HOME with a .xschem folder, and its own undo store when several run at once
$(BUILD)/schematic/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

clean:
	rm -rf $(BUILD)

# tests and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLK    := 500e-9
# PRED is read 400 ns into a cycle, well after the counter updates early in phi1
PRED_PHASE := 400e-9
TRACK_RUN := $(BUILD)/signoff/rodvoiceadc.sim.track/spec/track/tt

.PHONY: build unit-test signoff test run packages

build: netlists logic logic-bench model

unit-test: model
	tclsh tests/test_track_error.tcl
	tclsh tests/test_flow_report.tcl
	tclsh tests/test_track.tcl
	tclsh tests/test_rails.tcl
	tclsh tests/test_offset_codes.tcl
	tclsh tests/test_merge_fingers.tcl

# every configuration runs even after one fails, and any failure fails the target
signoff: build
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: build unit-test spectrum-test sweeps-test signoff

# Debian's python3 has the packages that tools/install_packages.sh installs
PLOT_PYTHON := /usr/bin/python3

packages:
	bash tools/install_packages.sh

# whole converter at typical, then VIN against PRED
run: packages build
	signoff sim signoff/rodvoiceadc.toml track --corner tt
	$(PLOT_PYTHON) tools/plot_track.py $(TRACK_RUN)/track.dat $(BUILD)/track_tt.png --period $(TCLK) --phase $(PRED_PHASE)
