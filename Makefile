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

# MAIN JOB AND TESTS
.PHONY: deps slots4 pytest test

deps:
	@python3 -c 'import pytest, numpy' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check pytest numpy

# Four slots at the typical corner, on the schematic with the logic in co-simulation.
slots4: all
	signoff sim signoff/ortolan_slot.toml slots4 --corner tt
	@grep '^kept:' build/signoff/ortolan_slot.sim.slots4/spec/slots4/tt/post.log

pytest: deps
	python3 -m pytest -q tests

test: all deps pytest rtl_tb sar_ctrl_synth
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  python3 benches/bench_times.py build/signoff/$$(basename $$config .toml)/report.json || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# PLOTS OF THE DOCUMENTS
.PHONY: plots
plots: all
	signoff sim signoff/ortolan_slot.toml ron_sweep
	signoff sim signoff/ortolan_slot.toml slots4 --corner tt
	python3 doc/plots.py
