# Drawn blocks and their pictures

BUILD ?= build
LAYOUT_BUILD := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
NETLIST_BUILD := $(BUILD)/netlist

# The unit array has no transistors, so signoff's own extraction serves it.
MERGED_CELLS := $(filter-out unit_array,$(LAYOUT_CELLS))

.PHONY: layout layout-plot

layout: $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_CELLS))) \
  $(addprefix $(NETLIST_BUILD)/,$(addsuffix .spice,$(MERGED_CELLS)))

# Magic goes on after a Tcl error, so the GDS that the script writes last is the test.
# Each block has its own folder, since every script empties its folder of .mag views.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_BUILD)/$*
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_BUILD)/$* magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  </dev/null >$(LAYOUT_BUILD)/$*.log 2>&1
	@test -s $(LAYOUT_BUILD)/$*/$*.gds || { grep -i -A3 error $(LAYOUT_BUILD)/$*.log; exit 1; }
	cp $(LAYOUT_BUILD)/$*/$*.gds $@

layout-plot: $(addprefix doc/plots/,$(addsuffix .png,$(LAYOUT_CELLS)))

doc/plots/%.png: $(LAYOUT_BUILD)/%.gds tools/render_layout.py
	$(PYTHON_EXE) tools/render_layout.py $< $@ --width 900

build: layout

# Netlists that the benches simulate: Magic's flat extraction with the
# fingers of each transistor merged back and shorted dummies left out

$(NETLIST_BUILD)/%.spice: $(LAYOUT_BUILD)/%.gds tools/extract.tcl tools/merge_fingers.tcl
	@mkdir -p $(NETLIST_BUILD)/$*
	rm -f $@ $(NETLIST_BUILD)/$*/$*_magic.spice
	CELL=$* SOURCE_DIR=$(abspath $(LAYOUT_BUILD)/$*) WORK_DIR=$(abspath $(NETLIST_BUILD)/$*) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) tools/extract.tcl </dev/null >$(NETLIST_BUILD)/$*.log 2>&1
	@test -s $(NETLIST_BUILD)/$*/$*_magic.spice || { tail -20 $(NETLIST_BUILD)/$*.log; exit 1; }
	tclsh tools/merge_fingers.tcl $(NETLIST_BUILD)/$*/$*_magic.spice $* $@
