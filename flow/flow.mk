# LOGIC FLOW, RESET TEST AND PORT EQUIVALENCE
BUILD ?= build
FLOW_RUN_DIR ?= $(BUILD)/flow
RTL_RESET_DIR ?= $(BUILD)/rtl_reset
RTL_EQUIV_DIR ?= $(BUILD)/rtl_equiv
EQUIV_RTL ?= $(SAR_CTRL_RTL)
EQUIV_CYCLES ?= 200000
EQUIV_SEED ?= 1

.PHONY: flow rtl_reset rtl_equiv rtl_equiv_verilator

# Stock OpenROAD flow of sar_ctrl, timed at the slow and fast corners.
flow:
	flow/run_flow.sh $(FLOW_RUN_DIR)

# Reset test on the RTL and on a routed netlist of its own.
rtl_reset:
	tb/rtl_reset.sh $(RTL_RESET_DIR)

# sar_ctrl against its reference at every output before every clock edge, under random
# resets, enables, antenna counts and comparator decisions. The run must also have
# reached standby, left it and seen resets and valid codes, or the comparison proves little.
define check_equiv
	@grep -Eq '^mismatches = 0$$' $(1) && grep -Eq '^unknown_samples = 0$$' $(1) \
	  || { echo "rtl_equiv: sar_ctrl differs from its reference, see $(1)"; exit 1; }
	@for figure in valids standby_cycles en_rises resets count_changes; do \
	  grep -Eq "^$$figure = [1-9][0-9]*$$" $(1) || { echo "rtl_equiv: no $$figure in $(1)"; exit 1; }; \
	done
endef

rtl_equiv: $(EQUIV_RTL) tb/sar_ctrl_equiv_tb.sv tb/sar_ctrl_ref.sv
	mkdir -p $(RTL_EQUIV_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_EQUIV_DIR)/sar_ctrl_equiv.vvp tb/sar_ctrl_equiv_tb.sv tb/sar_ctrl_ref.sv $(EQUIV_RTL)
	vvp -n $(RTL_EQUIV_DIR)/sar_ctrl_equiv.vvp +cycles=$(EQUIV_CYCLES) +seed=$(EQUIV_SEED) | tee $(RTL_EQUIV_DIR)/sar_ctrl_equiv.log
	$(call check_equiv,$(RTL_EQUIV_DIR)/sar_ctrl_equiv.log)

# The same comparison in Verilator, which runs the logic in the co-simulation.
rtl_equiv_verilator: $(EQUIV_RTL) tb/sar_ctrl_equiv_tb.sv tb/sar_ctrl_ref.sv
	mkdir -p $(RTL_EQUIV_DIR)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module sar_ctrl_equiv_tb \
	  -Mdir $(RTL_EQUIV_DIR)/verilator -o sar_ctrl_equiv tb/sar_ctrl_equiv_tb.sv tb/sar_ctrl_ref.sv $(EQUIV_RTL) \
	  > $(RTL_EQUIV_DIR)/verilator_build.log 2>&1 || { tail -30 $(RTL_EQUIV_DIR)/verilator_build.log; exit 1; }
	$(RTL_EQUIV_DIR)/verilator/sar_ctrl_equiv +cycles=$(EQUIV_CYCLES) +seed=$(EQUIV_SEED) | tee $(RTL_EQUIV_DIR)/sar_ctrl_equiv_verilator.log
	$(call check_equiv,$(RTL_EQUIV_DIR)/sar_ctrl_equiv_verilator.log)
