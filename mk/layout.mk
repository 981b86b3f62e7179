# Drawn unit array and its picture

BUILD ?= build
LAYOUT_BUILD := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: $(LAYOUT_BUILD)/unit_array.gds

# Magic goes on after a Tcl error, so the GDS that the script writes last is the test.
$(LAYOUT_BUILD)/unit_array.gds: layout/unit_array.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  </dev/null >$(LAYOUT_BUILD)/unit_array.log 2>&1
	@test -s $@ || { grep -i -A3 error $(LAYOUT_BUILD)/unit_array.log; exit 1; }

layout-plot: doc/plots/unit_array.png

doc/plots/unit_array.png: $(LAYOUT_BUILD)/unit_array.gds tools/render_layout.py
	$(PYTHON_EXE) tools/render_layout.py $< $@ --width 900

build: layout
