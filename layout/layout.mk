# DRAWN BLOCKS
# One Magic script a block: layout/BLOCK.tcl writes the GDS named by LAYOUT_GDS.
PDK_ROOT ?= /opt/pdk
BUILD ?= build
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
CDAC_GDS := $(BUILD)/layout/cdac.gds

.PHONY: layout
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(BUILD)/layout/$*.log 2>&1
	@test -s $@ || { echo "no GDS of $*, see $(BUILD)/layout/$*.log"; exit 1; }

# The plot is committed; remake it after a layout change.
.PHONY: layout_plot
layout_plot: layout
	$(or $(PYTHON_EXE),python3) doc/layout_plot.py
