# ortolan-slot build
PDK_ROOT ?= /opt/pdk
BUILD := build
XSCHEM_RC := xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists clean
all: netlists cosim

include rtl/cosim.mk

netlists: $(NETLISTS)

# An empty HOME without .xschem makes some xschem runs exit 1 with no netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@test -s $@ && grep -qi '^\.subckt $*\b' $@ || { echo "no netlist of $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
