# LOGIC FLOW, RESET TEST AND PORT EQUIVALENCE
BUILD ?= build
FLOW_RUN_DIR ?= $(BUILD)/flow
RTL_RESET_DIR ?= $(BUILD)/rtl_reset
RTL_EQUIV_DIR ?= $(BUILD)/rtl_equiv
EQUIV_RTL ?= $(SAR_CTRL_RTL)
EQUIV_CYCLES ?= 200000
EQUIV_SEED ?= 1

.PHONY: flow rtl_reset rtl_equiv

# Stock OpenROAD flow of sar_ctrl, timed at the slow and fast corners.
flow:
	flow/run_flow.sh $(FLOW_RUN_DIR)

# Reset test on the RTL and on a routed netlist of its own.
rtl_reset:
	tb/rtl_reset.sh $(RTL_RESET_DIR)

# sar_ctrl against its reference at every output before every clock edge, under random
# resets, enables, antenna counts and comparator decisions. The run must also have
# reached standby, left it and seen resets and valid codes, or the comparison proves little.
rtl_equiv: $(EQUIV_RTL) tb/sar_ctrl_equiv_tb.sv tb/sar_ctrl_ref.sv
	mkdir -p $(RTL_EQUIV_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_EQUIV_DIR)/sar_ctrl_equiv.vvp tb/sar_ctrl_equiv_tb.sv tb/sar_ctrl_ref.sv $(EQUIV_RTL)
	vvp -n $(RTL_EQUIV_DIR)/sar_ctrl_equiv.vvp +cycles=$(EQUIV_CYCLES) +seed=$(EQUIV_SEED) | tee $(RTL_EQUIV_DIR)/sar_ctrl_equiv.log
	@grep -Eq '^mismatches = 0$$' $(RTL_EQUIV_DIR)/sar_ctrl_equiv.log && grep -Eq '^unknown_samples = 0$$' $(RTL_EQUIV_DIR)/sar_ctrl_equiv.log \
	  || { echo "rtl_equiv: sar_ctrl differs from its reference"; exit 1; }
	@for figure in valids standby_cycles en_rises resets count_changes; do \
	  grep -Eq "^$$figure = [1-9][0-9]*$$" $(RTL_EQUIV_DIR)/sar_ctrl_equiv.log || { echo "rtl_equiv: no $$figure in the run"; exit 1; }; \
	done
