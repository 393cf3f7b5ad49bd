# DRAWN BLOCKS
# One Magic script a block: layout/BLOCK.tcl writes the GDS named by LAYOUT_GDS.
PDK_ROOT ?= /opt/pdk
BUILD ?= build
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(filter-out %_pex,$(basename $(notdir $(wildcard layout/*.tcl))))
CDAC_GDS := $(BUILD)/layout/cdac.gds

.PHONY: layout
layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/sample_tg_pex.spice

$(BUILD)/layout/%.gds: layout/%.tcl layout/lib/drawing.tcl
	@mkdir -p $(dir $@)
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(BUILD)/layout/$*.log 2>&1
	@test -s $@ || { echo "no GDS of $*, see $(BUILD)/layout/$*.log"; exit 1; }

# The drawn gate's own extraction, which the converter's benches simulate: signoff's reader has no
# kind for the kit's isolbox, and Magic writes none, so the box is taken from the schematic.
$(BUILD)/layout/sample_tg_pex.spice: $(BUILD)/layout/sample_tg.gds layout/sample_tg_pex.tcl layout/sort_caps.py $(BUILD)/xschem/sample_tg.spice
	@mkdir -p $(BUILD)/layout/sample_tg_pex
	cd $(BUILD)/layout/sample_tg_pex && LAYOUT_GDS=$(abspath $<) PEX_SPICE=raw.spice \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/sample_tg_pex.tcl) > pex.log 2>&1
	@grep -q '^XDISO ' $(BUILD)/xschem/sample_tg.spice || { echo "no isolbox in the schematic of sample_tg"; exit 1; }
	{ echo "* sample_tg: Magic's flat extraction of $<, with the schematic's isolbox (made by layout/layout.mk)"; \
	  sed -e 's/^\.subckt sample_tg_flat /.subckt sample_tg /' -e '/^\.ends/d' $(BUILD)/layout/sample_tg_pex/raw.spice | python3 layout/sort_caps.py; \
	  grep '^XDISO ' $(BUILD)/xschem/sample_tg.spice; echo .ends; } > $@
	@test $$(grep -c ' sg13_lv_[np]mos ' $@) -eq 11 || { echo "$@ holds no 11 transistors"; rm -f $@; exit 1; }

# The plot is committed; remake it after a layout change.
.PHONY: layout_plot
layout_plot: layout
	$(or $(PYTHON_EXE),python3) doc/layout_plot.py
	$(or $(PYTHON_EXE),python3) doc/leaves_plot.py
