# DRAWN ARRAY
PDK_ROOT ?= /opt/pdk
BUILD ?= build
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CDAC_GDS := $(BUILD)/layout/cdac.gds

.PHONY: layout
layout: $(CDAC_GDS)

$(CDAC_GDS): layout/cdac.tcl
	@mkdir -p $(dir $@)
	CDAC_GDS=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cdac.tcl > $(BUILD)/layout/cdac.log 2>&1
	@test -s $@ || { echo "no GDS of cdac, see $(BUILD)/layout/cdac.log"; exit 1; }

# The plot is committed; remake it after a layout change.
.PHONY: layout_plot
layout_plot: $(CDAC_GDS)
	$(or $(PYTHON_EXE),python3) doc/layout_plot.py
