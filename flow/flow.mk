# LOGIC FLOW AND RESET TEST
BUILD ?= build
FLOW_RUN_DIR ?= $(BUILD)/flow
RTL_RESET_DIR ?= $(BUILD)/rtl_reset

.PHONY: flow rtl_reset

# Stock OpenROAD flow of sar_ctrl, timed at the slow and fast corners.
flow:
	flow/run_flow.sh $(FLOW_RUN_DIR)

# Reset test on the RTL and on a routed netlist of its own.
rtl_reset:
	tb/rtl_reset.sh $(RTL_RESET_DIR)
