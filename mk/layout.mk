# Column layout, drawn in Magic from the kit's device generators

LAYOUT_BUILD := build/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/column.gds
LAYOUT_CELLS := cells/bitcell5t.sp cells/precharge.sp cells/wrdriver.sp cells/sense.sp
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE   ?= python3

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Magic goes on after a Tcl error and can leave an old GDS behind, so the GDS is removed first
# and checked for afterwards.
$(LAYOUT_GDS): layout/column.tcl $(LAYOUT_CELLS) mk/layout.mk
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl </dev/null > $(LAYOUT_BUILD)/column.log 2>&1
	@test -f $@ || { grep -v '^Diagnostic' $(LAYOUT_BUILD)/column.log; false; }
	@grep '^column:' $(LAYOUT_BUILD)/column.log
	$(PYTHON) layout/well_strip.py $@

layout-png: doc/column_layout.png

doc/column_layout.png: $(LAYOUT_GDS) layout/column_png.py
	$(PYTHON_EXE) layout/column_png.py $(LAYOUT_GDS) $@ $(KLAYOUT_LYP)
