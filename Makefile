# ortolan-slot build
PDK_ROOT ?= /opt/pdk
BUILD := build
XSCHEM_RC := xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists clean
all: netlists cosim layout model

include rtl/cosim.mk
include layout/layout.mk
include layout/kpex.mk
include model/model.mk
include flow/flow.mk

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
.PHONY: deps slots4 slots4_tolerance pytest test

deps:
	@python3 -c 'import pytest, numpy' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check pytest numpy

# Four slots at the typical corner, on the schematic with the logic in co-simulation.
slots4: all
	signoff sim signoff/ortolan_slot.toml slots4 --corner tt
	@grep '^kept:' build/signoff/ortolan_slot.sim.slots4/spec/slots4/tt/post.log

# slots4 with the simulator's default charge tolerance and with the offset search's 1e-16, timed.
# The tight run uses copies of the deck and the configuration that differ in that line alone.
TOLERANCE_CORNER ?= tt
slots4_tolerance: all
	@mkdir -p $(BUILD)/tolerance
	sed -e '1a .option chgtol=1e-16' -e 's#\.\./spice/#$(CURDIR)/spice/#' -e 's#^\.include slots4_run.inc#.include $(CURDIR)/benches/slots4_run.inc#' benches/slots4.sp > $(BUILD)/tolerance/slots4_tight.sp
	sed 's#"benches/slots4.sp"#"$(BUILD)/tolerance/slots4_tight.sp"#' signoff/ortolan_slot.toml > $(BUILD)/tolerance/slots4_tight.toml
	@grep -q '^\.option chgtol=1e-16$$' $(BUILD)/tolerance/slots4_tight.sp && grep -q slots4_tight.sp $(BUILD)/tolerance/slots4_tight.toml
	/usr/bin/time -f 'default tolerance: %e s' signoff sim signoff/ortolan_slot.toml slots4 --corner $(TOLERANCE_CORNER)
	/usr/bin/time -f 'chgtol=1e-16: %e s' signoff sim $(BUILD)/tolerance/slots4_tight.toml slots4 --corner $(TOLERANCE_CORNER)

pytest: deps
	python3 -m pytest -q tests

test: all deps pytest rtl_tb rtl_equiv sar_ctrl_synth
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  python3 benches/bench_times.py build/signoff/$$(basename $$config .toml)/report.json || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# PLOTS OF THE DOCUMENTS
.PHONY: plots plot_deps
plot_deps:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib

# Drawn from the folder of the last `make test`, so every curve is that run's.
plots: plot_deps layout_plot
	python3 doc/plots.py build/signoff/ortolan_slot

# RUNS AT THE CROSSINGS
# A probe configuration: the converter's, with the three crossings of supply, temperature and
# passives added as corners. Run one bench there with
#   signoff sim build/crossings/ortolan_slot.toml BENCH --corner fast_wcs
.PHONY: crossings_config
crossings_config: $(BUILD)/crossings/ortolan_slot.toml
$(BUILD)/crossings/ortolan_slot.toml: signoff/ortolan_slot.toml signoff/ortolan_slot.limits.toml
	@mkdir -p $(dir $@)
	{ cat signoff/ortolan_slot.limits.toml; \
	  printf '\n[[corner]]\nname = "fast_low"\nprocess = "ff"\nvdd = 1.08\ntemp = 85\nres = "bcs"\ncap = "bcs"\nhbt = "bcs"\nparams = {vref = 0.8}\n'; \
	  printf '\n[[corner]]\nname = "slow_bcs"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\nres = "bcs"\ncap = "bcs"\nhbt = "bcs"\nparams = {vref = 0.8}\n'; \
	  printf '\n[[corner]]\nname = "fast_wcs"\nprocess = "ff"\nvdd = 1.32\ntemp = -40\nres = "wcs"\ncap = "wcs"\nhbt = "wcs"\nparams = {vref = 0.8}\n'; \
	} > $(BUILD)/crossings/ortolan_slot.limits.toml
	sed 's#^include = "signoff/ortolan_slot.limits.toml"#include = "$(BUILD)/crossings/ortolan_slot.limits.toml"#' signoff/ortolan_slot.toml > $@
	@grep -q '^include = "$(BUILD)/crossings/' $@

# CONVERGENCE UNDER PERTURBATION
# slots4_ends and overrange at fast_hot and the three crossings, each as CI runs it, at
# reltol 2e-4 and 5e-5, and with the clock's start 5 ps later: 32 runs, two benches at a time
# on four cores each. The table lands in build/perturbation/table.md.
.PHONY: perturbation
perturbation: all crossings_config
	python3 benches/perturbation.py build/perturbation
