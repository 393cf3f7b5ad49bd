# SECOND EXTRACTION
# KLayout-PEX's 2.5D engine on the drawn array and the sampling gate, as a check on Magic's
# capacitance. It is not part of `make test`.
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VERSION ?= 0.11.1
KPEX_VENV := $(BUILD)/kpex/venv
KPEX := $(KPEX_VENV)/bin/kpex
KPEX_FLAGS := --pdk ihp-sg13g2 --2.5D --mode CC --threads 1

.PHONY: kpex
kpex: $(BUILD)/kpex/cdac.csv $(BUILD)/kpex/sample_tg.csv
	python3 layout/kpex_caps.py $(BUILD)/kpex/cdac.csv top_p top_n --fixed avss,VSUBS
	python3 layout/kpex_caps.py $(BUILD)/kpex/sample_tg.csv out --fixed avss,VSUBS,avdd --all

$(KPEX):
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --disable-pip-version-check klayout-pex==$(KPEX_VERSION)

# The CSV form of the netlist is read because the SPICE form ties the substrate (VSUBS) to avss.
# Each run starts from an empty folder, so no LVS database of an earlier layout is reused.
$(BUILD)/kpex/%.csv: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice | $(KPEX)
	rm -rf $(BUILD)/kpex/$* $@
	@mkdir -p $(BUILD)/kpex/$*
	/usr/bin/time -f 'kpex $*: %e s' $(KPEX) extract $(KPEX_FLAGS) --gds $< --schematic $(word 2,$^) \
	  --out-dir $(BUILD)/kpex/$* > $(BUILD)/kpex/$*.log 2>&1 || { tail -20 $(BUILD)/kpex/$*.log; exit 1; }
	@tail -1 $(BUILD)/kpex/$*.log
	cp $(BUILD)/kpex/$*/$*__$*/$*_k25d_pex_netlist.csv $@
